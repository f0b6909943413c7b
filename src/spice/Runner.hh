// Runs filled deck templates in ngspice. Points that differ only in `.param`
// values share an ngspice: `alterparam` + `reset` + analysis, after which
// ngspice evaluates the deck's `.meas` cards. Two modes:
//  - session (RunnerOptions::pool set): the pool's workers keep an ngspice
//    alive per netlist across calls, rounds and steps (Pool.hh), so the
//    ~5 s model load is paid about once per worker and netlist;
//  - batch (no pool): each call writes one deck per worker, a `.control`
//    loop over its points, and runs it in `ngspice -b`: a load per worker
//    and call. Kept as the benchmark's reference.
// Every point is also a deck of its own (its single deck), written to the
// cache as <hash>.sp and cached by the hash of its text, with atomic writes,
// so an interrupted run resumes where it stopped; run alone in `ngspice -b`
// (NGSPICE_MEAS_PRECISION=16, as the runner sets) it gives the same measures.
#pragma once

#include "deck/DeckTemplate.hh"

#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

namespace notch::spice {

struct Point {
  std::vector<std::pair<std::string, double>> params; // alterparam values
  // Simulator options set after `reset` (`option reltol=1e-5`): the same
  // as an `.option` card, without a netlist of their own.
  std::vector<std::pair<std::string, double>> options;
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

class Pool;

struct RunnerOptions {
  std::string workDir;  // this job's run folder; workers get subfolders
  std::string cacheDir; // shared result cache
  std::string spinit;   // copied as .spiceinit beside every deck
  std::string ngspice = "ngspice";
  int jobs = 1;                      // worker processes
  std::vector<std::string> saveVectors; // wrdata after each point
  std::shared_ptr<Pool> pool; // session mode when set, else batch mode
  std::string label;          // progress lines: "<cell> <kind> <step>/<round>"
};

// Progress and point errors on stderr, one whole line at a time, whichever
// thread prints; elapsed time counted from the first line.
void progressLine(const std::string &text);
// "notch: <text>" on stderr, whole, whichever thread prints (errors).
void printLine(const std::string &text);

struct RunStats {
  int processes = 0;
  int pointsRun = 0;
  int pointsCached = 0;
  double analysisSeconds = 0; // sum of ngspice's own transient times
  RunStats &operator+=(const RunStats &o) {
    processes += o.processes;
    pointsRun += o.pointsRun;
    pointsCached += o.pointsCached;
    analysisSeconds += o.analysisSeconds;
    return *this;
  }
};

class Runner {
public:
  explicit Runner(RunnerOptions options);
  std::vector<PointResult> run(const deck::DeckTemplate &deck,
                               const std::vector<Point> &points);
  // The deck text of one point run alone (its cache key: cacheKey).
  std::string singleDeck(const deck::DeckTemplate &deck,
                         const Point &point) const;
  const RunStats &stats() const { return stats_; }

private:
  // The files a deck includes, each with its content's hash.
  std::vector<std::pair<std::string, std::string>>
  includedHashes(const deck::DeckTemplate &deck) const;
  // A point's cache key: the hash of its deck's text with every included
  // file's path standing for its content's hash (content only, never a
  // path), and of the vectors it saves.
  std::string cacheKey(std::string text,
                       const std::vector<std::pair<std::string, std::string>> &files) const;
  bool loadCached(const std::string &hash, PointResult &r) const;
  void storeCached(const PointResult &r) const;
  void runBatches(const deck::DeckTemplate &deck, const std::vector<Point> &points,
                  const std::vector<size_t> &todo, std::vector<PointResult> &results);
  void runPooled(const deck::DeckTemplate &deck, const std::vector<Point> &points,
                 const std::vector<size_t> &todo, std::vector<PointResult> &results);
  // `got` into its slot `r` (keeping r's cache key), its vectors moved into
  // the cache and the result stored (unless the failure says nothing about
  // the point).
  void settle(PointResult &r, PointResult got, const std::string &where) const;
  std::string vectorTmp(const std::string &hash) const;
  RunnerOptions opt_;
  RunStats stats_;
};

// Parses an ngspice log (a batch run's, written by `ngspice -o`, or a
// session's points; either way its messages stand in the order they
// happened): for every point index in [first, first + count), the values of
// `names` between NOTCH_POINT i and NOTCH_DONE i.
// A missing required measurement, an `Error:` line or an aborted analysis in
// a point's section makes that point an error; so does such a line before
// the first section, for every point; what ngspice prints after a point's
// NOTCH_DONE belongs to that point. A failed measure is a missing value (an
// error only for a required one). A transient that gave up ("timestep too
// small") and ran again (NOTCH_RETRY, retryText) is judged by the second run;
// any other error stands.
// The value of a `.meas` card NAME is read from its echo card NAME_full
// (deck::echoCards), printed at full precision; a `*@value` from `print`.
struct BatchLogSpec {
  std::vector<std::string> names;    // every measure and printed value
  std::vector<std::string> required; // those whose absence fails a point
  size_t count = 0;                  // points in the batch
  size_t first = 0;                  // marker index of the first point
  size_t lineOffset = 0;             // log line of the text's first line, less one
};
std::vector<PointResult> parseBatchLog(const std::string &logText, const std::string &logName,
                                       const BatchLogSpec &spec, double *analysisSeconds);

// A line ngspice prints when something went wrong: an `Error:` message, or
// an analysis it gave up on.
bool isSimulatorError(const std::string &line);

// After a transient: when it gave up ($sim_status 1), `echo NOTCH_RETRY` and
// the same transient with the maximum step 1/64 shorter and the stop time a
// third of a step later. ngspice gives up when its steps land an ulp short of
// a breakpoint or of the stop time (it tries a last step of ~1e-24 s); a
// shifted step grid misses that. Empty for other analyses.
std::string retryText(const std::string &analysis);

// A point's control commands: alterparam for every parameter, reset, the
// analysis, the `let`s, prints and vector dump, and ngspice's analysis time.
std::string pointBody(const deck::DeckTemplate &deck, const Point &point,
                      const std::string &vecFile, const std::vector<std::string> &saveVectors);
// The body between `echo NOTCH_POINT k` and `echo NOTCH_DONE k`, then
// `destroy all`.
std::string wrapPoint(size_t k, const std::string &body);
// The deck's netlist as every ngspice of it runs it: the template's netlist
// (its `.meas` cards included), the echo cards and the iteration limits.
std::string runNetlist(const deck::DeckTemplate &deck);

// The names of a point's parameters that the deck does not define with
// `.param` (comma-separated; empty when all are defined).
std::string undefinedParams(const deck::DeckTemplate &deck, const Point &point);

// `.include`/`.lib` paths in a netlist, for the cache key.
std::vector<std::string> includedFiles(const std::string &netlist);

} // namespace notch::spice
