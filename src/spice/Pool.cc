#include "spice/Pool.hh"

#include "report/AtomicFile.hh"

#include <algorithm>
#include <filesystem>
#include <sstream>

namespace fs = std::filesystem;

namespace notch::spice {

struct Pool::Job {
  const PoolDeck *deck;
  const std::vector<PoolTask> *tasks;
  std::vector<PoolResult> results;
  size_t remaining = 0;
  const Done *done;
  std::mutex m;
  std::condition_variable cv;
};

struct Pool::Live {
  std::string key;
  std::unique_ptr<Session> session;
  uint64_t lastUse = 0;
  size_t serial = 0; // points this session ran: the marker index
};

Pool::Pool(PoolOptions options) : opt_(std::move(options)) {
  if (opt_.workers < 1)
    opt_.workers = 1;
  if (opt_.sessionsPerWorker < 1)
    opt_.sessionsPerWorker = 1;
  for (int i = 0; i < opt_.workers; ++i)
    threads_.emplace_back([this, i] { work(i); });
}

Pool::~Pool() {
  {
    std::lock_guard<std::mutex> lk(m_);
    stop_ = true;
  }
  cv_.notify_all();
  for (auto &t : threads_)
    t.join();
}

std::vector<PoolResult> Pool::run(const PoolDeck &deck, const std::vector<PoolTask> &tasks,
                                  const Done &done) {
  Job job;
  job.deck = &deck;
  job.tasks = &tasks;
  job.results.resize(tasks.size());
  job.remaining = tasks.size();
  job.done = &done;
  if (tasks.empty())
    return {};
  {
    std::lock_guard<std::mutex> lk(m_);
    for (size_t i = 0; i < tasks.size(); ++i)
      queue_.push_back({&job, i});
  }
  cv_.notify_all();
  std::unique_lock<std::mutex> lk(job.m);
  job.cv.wait(lk, [&] { return job.remaining == 0; });
  return std::move(job.results);
}

bool Pool::pick(const std::vector<Live> &live, Item &item) {
  auto keyOf = [](const Item &i) -> const std::string & { return i.job->deck->key; };
  for (auto q = queue_.begin(); q != queue_.end(); ++q)
    if (std::any_of(live.begin(), live.end(), [&](const Live &l) { return l.key == keyOf(*q); })) {
      item = *q;
      queue_.erase(q);
      return true;
    }
  std::map<std::string, int> waiting;
  for (auto &q : queue_)
    ++waiting[keyOf(q)];
  for (auto q = queue_.begin(); q != queue_.end(); ++q) {
    const std::string &key = keyOf(*q);
    int allowed = std::max(1, (waiting[key] + opt_.pointsPerLoad - 1) / opt_.pointsPerLoad);
    if (sessions_[key] < allowed) {
      ++sessions_[key]; // the session execute() starts for it
      item = *q;
      queue_.erase(q);
      return true;
    }
  }
  return false;
}

void Pool::uncount(const std::string &key) {
  {
    std::lock_guard<std::mutex> lk(m_);
    --sessions_[key];
  }
  cv_.notify_all(); // a waiting worker may start one now
}

void Pool::release(std::vector<Live> &live, std::vector<Live>::iterator it) {
  uncount(it->key);
  live.erase(it);
}

void Pool::work(int index) {
  std::vector<Live> live; // this worker's sessions, quit when it returns
  uint64_t clock = 0;
  while (true) {
    Item item{};
    {
      std::unique_lock<std::mutex> lk(m_);
      while (!pick(live, item)) {
        if (stop_ && queue_.empty())
          return;
        cv_.wait(lk); // new points, or a session quit elsewhere
      }
    }
    PoolResult r;
    try {
      r = execute(item, live, index, clock);
    } catch (const std::exception &e) {
      // Nothing may escape a worker: the point fails, the session goes.
      r.result.error = std::string("SPICE-11 worker ") + std::to_string(index) + ": " + e.what();
      auto it = std::find_if(live.begin(), live.end(),
                             [&](const Live &l) { return l.key == item.job->deck->key; });
      if (it != live.end())
        release(live, it);
    }
    Job &job = *item.job;
    std::lock_guard<std::mutex> lk(job.m);
    job.results[item.index] = std::move(r);
    if (*job.done)
      (*job.done)(item.index, job.results[item.index]);
    if (--job.remaining == 0)
      job.cv.notify_all();
  }
}

namespace {
bool startsWith(const std::string &s, const char *p) { return s.rfind(p, 0) == 0; }

// The first error line ngspice printed while loading a netlist, with its
// line in the load text ("" when none).
std::string loadError(const std::string &text) {
  std::istringstream in(text);
  std::string line;
  for (size_t n = 1; std::getline(in, line); ++n)
    if (isSimulatorError(line))
      return "(load line " + std::to_string(n) + "): " + line;
  return "";
}
} // namespace

PoolResult Pool::execute(const Item &item, std::vector<Live> &live, int worker,
                         uint64_t &clock) {
  const PoolDeck &deck = *item.job->deck;
  const PoolTask &task = (*item.job->tasks)[item.index];
  PoolResult out;
  auto it = std::find_if(live.begin(), live.end(), [&](const Live &l) { return l.key == deck.key; });
  if (it == live.end()) {
    if ((int)live.size() >= opt_.sessionsPerWorker)
      release(live, std::min_element(live.begin(), live.end(), [](const Live &a, const Live &b) {
                return a.lastUse < b.lastUse;
              }));
    std::string dir =
        opt_.workDir + "/w" + std::to_string(worker) + "/" + deck.key.substr(0, 12);
    try {
      fs::create_directories(dir);
      report::writeFileAtomic(dir + "/session.sp", deck.netlist);
      live.push_back({deck.key, std::make_unique<Session>(dir, "session.sp", deck.setup,
                                                          opt_.session)});
    } catch (const std::exception &e) {
      uncount(deck.key); // counted when the point was picked
      out.result.error = std::string("SPICE-11 worker ") + std::to_string(worker) + " in " +
                         dir + ": " + e.what();
      return out;
    }
    ++started_;
    out.startedSession = true;
    it = live.end() - 1;
  }
  it->lastUse = ++clock;
  Session &s = *it->session;
  if (!s.startError().empty()) {
    out.result.error = s.startError();
    release(live, it);
    return out;
  }
  std::string bad = loadError(s.loadText());
  if (!bad.empty()) {
    // The netlist itself is wrong: every point of it fails alike.
    out.result.error = "SPICE-7 ngspice error while loading " + deck.name + " (" +
                       s.logPath() + ") " + bad;
    return out;
  }
  size_t k = ++it->serial;
  std::string done = "NOTCH_DONE " + std::to_string(k);
  auto o = s.run(wrapPoint(k, task.body), done);
  BatchLogSpec spec = task.spec;
  spec.first = k;
  spec.count = 1;
  spec.lineOffset = o.firstLogLine - 1;
  auto parsed = parseBatchLog(o.text, s.logPath(), spec, &out.analysis);
  out.result = parsed.at(0);
  // A point that crashed ngspice or printed an error: start afresh.
  const std::string &e = out.result.error;
  if (!o.finished || startsWith(e, "SPICE-2") || startsWith(e, "SPICE-6"))
    release(live, it);
  return out;
}

} // namespace notch::spice
