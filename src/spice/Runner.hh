// Runs filled deck templates in ngspice batch mode. Points that differ only
// in `.param` values share one process: a `.control` loop of
// `alterparam` + `reset` + analysis + `meas`, so the ~5-9 s model load is paid
// once per worker. Each point's result is cached under the hash of the deck
// that point would be if run alone (its single deck), with atomic writes,
// so an interrupted run resumes where it stopped.
#pragma once

#include "deck/DeckTemplate.hh"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace notch::spice {

struct Point {
  std::vector<std::pair<std::string, double>> params; // alterparam values
  // [[NAME]] text in the analysis and measure lines, per point (stop time,
  // maximum step, measure start): control text may not use .param values.
  std::map<std::string, std::string> subst;
};

struct PointResult {
  bool ok = false;
  std::map<std::string, double> values; // measure name -> SI value
  std::string error;                    // why not ok (names the log file)
  std::string hash;                     // cache key (single-deck hash)
  std::string vectorFile;               // wrdata file when vectors saved
  bool cached = false;
};

struct RunnerOptions {
  std::string workDir;  // this job's run folder; workers get subfolders
  std::string cacheDir; // shared result cache
  std::string spinit;   // copied as .spiceinit beside every deck
  std::string ngspice = "ngspice";
  int jobs = 1;                      // worker processes
  std::vector<std::string> saveVectors; // wrdata after each point
};

struct RunStats {
  int processes = 0;
  int pointsRun = 0;
  int pointsCached = 0;
  double analysisSeconds = 0; // sum of ngspice's own transient times
  double cpuSeconds = 0;      // user+sys CPU of the ngspice processes
  RunStats &operator+=(const RunStats &o) {
    processes += o.processes;
    pointsRun += o.pointsRun;
    pointsCached += o.pointsCached;
    analysisSeconds += o.analysisSeconds;
    cpuSeconds += o.cpuSeconds;
    return *this;
  }
};

class Runner {
public:
  explicit Runner(RunnerOptions options);
  std::vector<PointResult> run(const deck::DeckTemplate &deck,
                               const std::vector<Point> &points);
  // The deck text of one point run alone; its hash is the cache key.
  std::string singleDeck(const deck::DeckTemplate &deck,
                         const Point &point) const;
  const RunStats &stats() const { return stats_; }

private:
  std::string controlFor(const deck::DeckTemplate &deck, const Point &point,
                         size_t index, const std::string &vecFile) const;
  std::string keyFor(const deck::DeckTemplate &deck, const Point &point) const;
  bool loadCached(const std::string &hash, PointResult &r) const;
  void storeCached(const PointResult &r) const;
  RunnerOptions opt_;
  RunStats stats_;
};

// Parses an ngspice log of a batched run (written by `ngspice -o`, so its
// messages stand in the order they happened): for every point index in
// [0, count), the values of `names` between NOTCH_POINT i and NOTCH_DONE i.
// A missing required measurement, an `Error:` line or an aborted analysis in
// a point's section makes that point an error; so does such a line before
// the first section, for every point; what ngspice prints after a point's
// NOTCH_DONE belongs to that point. A failed measure is a missing value (an
// error only for a required one); a transient that gives up on its last step
// at its stop time (endsAtStop in Runner.cc) is whole.
struct BatchLogSpec {
  std::vector<std::string> names;    // every measure and printed value
  std::vector<std::string> required; // those whose absence fails a point
  std::vector<double> stopTimes;     // per point, s (NaN: not a transient)
  size_t count = 0;                  // points in the batch
};
std::vector<PointResult> parseBatchLog(const std::string &logText, const std::string &logName,
                                       const BatchLogSpec &spec, double *analysisSeconds);

// The stop time of a point's transient (NaN for other analyses).
double stopTime(const deck::DeckTemplate &deck, const Point &point);

// The names of a point's parameters that the deck does not define with
// `.param` (comma-separated; empty when all are defined).
std::string undefinedParams(const deck::DeckTemplate &deck, const Point &point);

// `.include`/`.lib` paths in a netlist, for the cache key.
std::vector<std::string> includedFiles(const std::string &netlist);

} // namespace notch::spice
