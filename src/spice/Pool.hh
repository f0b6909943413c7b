// Worker threads, each keeping persistent ngspice sessions (Session.hh): one
// per netlist it has run, the least recently used quit past a count. A run()
// call queues its points and waits for them; calls from several threads (the
// steps and searches of one cell, side by side) share the workers. A worker
// takes the oldest queued point whose netlist it already has loaded; else the
// oldest point whose netlist may have one more session: one per
// `pointsPerLoad` points of it waiting (at least one), since a ~5 s model
// load costs what about ten capture points do; else it waits for work.
//
// A point whose ngspice died, or printed an error, fails; that session is
// quit and the worker starts a new one for its next point of that netlist.
#pragma once

#include "spice/Runner.hh"
#include "spice/Session.hh"

#include <atomic>
#include <condition_variable>
#include <deque>
#include <functional>
#include <map>
#include <memory>
#include <mutex>
#include <string>
#include <thread>
#include <vector>

namespace notch::spice {

struct PoolOptions {
  std::string workDir; // the workers' run folders: workDir/w0, w1, ...
  SessionOptions session;
  int workers = 1;
  int sessionsPerWorker = 6; // live sessions one worker keeps
  int pointsPerLoad = 16;    // waiting points of a netlist per session of it
};

// A netlist the pool keeps sessions of.
struct PoolDeck {
  std::string key;     // hash of `netlist`
  std::string netlist; // what a session sources (ends in `.end`)
  std::string setup;   // control lines sent once after the source
  std::string name;    // for messages: the template it was filled from
};

struct PoolTask {
  std::string body;  // the point's control commands (pointBody)
  BatchLogSpec spec; // names, required and stop time of this one point
};

struct PoolResult {
  PointResult result;
  double analysis = 0;         // ngspice's own analysis time, s
  bool startedSession = false; // a session was started for it
};

class Pool {
public:
  explicit Pool(PoolOptions options);
  ~Pool(); // quits every session
  Pool(const Pool &) = delete;
  Pool &operator=(const Pool &) = delete;

  // Called by a worker as each point finishes (index into the tasks).
  using Done = std::function<void(size_t, const PoolResult &)>;
  std::vector<PoolResult> run(const PoolDeck &deck, const std::vector<PoolTask> &tasks,
                              const Done &done);
  int workers() const { return opt_.workers; }
  int sessionsStarted() const { return started_.load(); }

private:
  struct Job;
  struct Item {
    Job *job;
    size_t index;
  };
  struct Live;
  void work(int index);
  // Under m_: the next item this worker may take, or false. A point that
  // needs a new session counts that session in sessions_ at once.
  bool pick(const std::vector<Live> &live, Item &item);
  // One session of `key` fewer in sessions_.
  void uncount(const std::string &key);
  // Quits one of this worker's sessions and uncounts it.
  void release(std::vector<Live> &live, std::vector<Live>::iterator it);
  PoolResult execute(const Item &item, std::vector<Live> &live, int worker, uint64_t &clock);
  PoolOptions opt_;
  std::mutex m_;
  std::condition_variable cv_;
  std::deque<Item> queue_;
  std::map<std::string, int> sessions_; // live sessions per netlist, all workers
  bool stop_ = false;
  std::atomic<int> started_{0};
  std::vector<std::thread> threads_;
};

} // namespace notch::spice
