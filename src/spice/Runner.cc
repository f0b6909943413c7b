#include "spice/Runner.hh"

#include "spice/Pool.hh"

#include "deck/Hash.hh"
#include "report/AtomicFile.hh"
#include "report/Text.hh"

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <mutex>
#include <regex>
#include <spawn.h>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

namespace fs = std::filesystem;

namespace notch::spice {

static std::string readAll(const std::string &path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

Runner::Runner(RunnerOptions options) : opt_(std::move(options)) {
  if (opt_.jobs < 1)
    opt_.jobs = 1;
  fs::create_directories(opt_.workDir);
  fs::create_directories(opt_.cacheDir);
}

std::vector<std::string> includedFiles(const std::string &netlist) {
  static const std::regex inc(R"re(^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?)re",
                              std::regex::icase);
  std::vector<std::string> files;
  std::istringstream in(netlist);
  std::string line;
  while (std::getline(in, line)) {
    std::smatch m;
    if (std::regex_search(line, m, inc))
      files.push_back(m[2]);
  }
  return files;
}

static std::string substPoint(const std::string &line, const Point &point) {
  std::string out;
  size_t pos = 0;
  while (true) {
    size_t b = line.find("[[", pos);
    if (b == std::string::npos)
      break;
    size_t e = line.find("]]", b);
    if (e == std::string::npos)
      break;
    std::string name = line.substr(b + 2, e - b - 2);
    auto f = point.subst.find(name);
    if (f == point.subst.end())
      throw std::runtime_error("SPICE-5 point value [[" + name +
                               "]] not given for: " + line);
    out += line.substr(pos, b - pos) + f->second;
    pos = e + 2;
  }
  return out + line.substr(pos);
}

std::string retryText(const std::string &analysis) {
  std::istringstream in(analysis);
  std::vector<std::string> w;
  for (std::string t; in >> t;)
    w.push_back(t);
  // Only plain numbers (as NOTCH writes them) are moved: "20n" is left be.
  double stop, step;
  if (w.size() < 3 || report::lowerCase(w[0]) != "tran" || !report::parseNumber(w[2], stop))
    return "";
  bool hasStep = w.size() >= 5 && report::parseNumber(w[4], step) && step > 0;
  if (hasStep)
    w[4] = deck::paramValue(step * (1 - 1.0 / 64));
  w[2] = deck::paramValue(hasStep ? stop + step / 3 : stop * (1 + 1e-6));
  std::string again;
  for (auto &t : w)
    again += (again.empty() ? "" : " ") + t;
  return "if $sim_status = 1\necho NOTCH_RETRY\n" + again + "\nend\n";
}

std::string pointBody(const deck::DeckTemplate &deck, const Point &point,
                      const std::string &vecFile, const std::vector<std::string> &saveVectors) {
  std::ostringstream c;
  for (auto &[name, value] : point.params)
    c << "alterparam " << name << "=" << deck::paramValue(value) << "\n";
  c << "reset\n";
  for (auto &[name, value] : point.options)
    c << "option " << name << "=" << deck::paramValue(value) << "\n";
  std::string analysis = substPoint(deck.analysis, point);
  c << analysis << "\n" << retryText(analysis);
  for (auto &l : deck.lets)
    c << substPoint(l, point) << "\n";
  for (auto &v : deck.printed)
    c << "print " << v << "\n";
  if (!vecFile.empty() && !saveVectors.empty()) {
    c << "wrdata " << vecFile;
    for (auto &v : saveVectors)
      c << " " << v;
    c << "\n";
  }
  c << "rusage trantime\n";
  return c.str();
}

std::string wrapPoint(size_t k, const std::string &body) {
  // The marker comes first: what alterparam and reset print belongs to it.
  return "echo NOTCH_POINT " + std::to_string(k) + "\n" + body + "echo NOTCH_DONE " +
         std::to_string(k) + "\ndestroy all\n";
}

// Every analysis ends by count, not by a clock: the Newton iteration limits
// of the operating point (itl1), of DC sweeps (itl2) and of each transient
// time point (itl4) are pinned here, so a .spiceinit cannot lift them; a
// time point that does not converge cuts the step, and the transient stops
// with "timestep too small" (an Error: line, so the point fails).
static const char *kLimits = ".option itl1=100 itl2=50 itl4=10\n";
// What every ngspice runs before its first point: one thread, and values
// printed to 16 digits.
static const char *kSetup = "set num_threads=1\nset numdgt=15\nset wr_singlescale\n";

std::string runNetlist(const deck::DeckTemplate &deck) {
  return deck.netlist +
         "* full-precision echoes of the measures (NGSPICE_MEAS_PRECISION=16)\n" +
         deck::echoCards(deck) + kLimits;
}

std::string Runner::singleDeck(const deck::DeckTemplate &deck,
                               const Point &point) const {
  return runNetlist(deck) + ".control\n" + kSetup +
         wrapPoint(0, pointBody(deck, point, "", opt_.saveVectors)) + "quit\n.endc\n.end\n";
}

std::vector<std::pair<std::string, std::string>>
Runner::includedHashes(const deck::DeckTemplate &deck) const {
  std::vector<std::pair<std::string, std::string>> files;
  for (auto &f : includedFiles(deck.netlist))
    files.emplace_back(f, fs::exists(f) ? deck::fileHash(f) : "missing");
  return files;
}

std::string Runner::cacheKey(std::string text,
                             const std::vector<std::pair<std::string, std::string>> &files) const {
  // Content only: each included file's path in the text stands for its
  // content's hash, so a second checkout in another folder (its own paths)
  // finds the first one's results, and a changed file only its own points'.
  for (auto &[path, hash] : files)
    for (size_t at = 0; (at = text.find(path, at)) != std::string::npos; at += hash.size() + 1)
      text.replace(at, path.size(), "@" + hash);
  for (auto &v : opt_.saveVectors)
    text += "\nsave " + v;
  return deck::contentHash(text);
}

bool Runner::loadCached(const std::string &hash, PointResult &r) const {
  std::string path = opt_.cacheDir + "/" + hash + ".meas";
  std::ifstream in(path);
  if (!in)
    return false;
  std::string line;
  bool done = false;
  r = PointResult();
  r.hash = hash;
  while (std::getline(in, line)) {
    std::istringstream ls(line);
    std::string tag;
    ls >> tag;
    if (tag == "value") {
      std::string name;
      double v;
      ls >> name >> v;
      r.values[name] = v;
    } else if (tag == "ok") {
      r.ok = true;
    } else if (tag == "error") {
      std::getline(ls, r.error);
    } else if (tag == "end") {
      done = true;
    }
  }
  if (!done)
    return false;
  if (!opt_.saveVectors.empty()) {
    r.vectorFile = opt_.cacheDir + "/" + hash + ".vec";
    if (!fs::exists(r.vectorFile))
      return false;
  }
  r.cached = true;
  return true;
}

void Runner::storeCached(const PointResult &r) const {
  std::ostringstream o;
  o.precision(17);
  for (auto &[k, v] : r.values)
    o << "value " << k << " " << v << "\n";
  if (r.ok)
    o << "ok\n";
  else
    o << "error " << r.error << "\n";
  o << "end\n";
  report::writeFileAtomic(opt_.cacheDir + "/" + r.hash + ".meas", o.str());
}

bool isSimulatorError(const std::string &line) {
  size_t b = line.find_first_not_of(" \t");
  return b != std::string::npos &&
         (line.compare(b, 5, "Error") == 0 ||
          line.find("simulation(s) aborted") != std::string::npos ||
          line.find("imestep too small") != std::string::npos);
}

namespace {

// "Error: measure  NAME  ..." -> NAME (lower case), else "".
std::string failedMeasure(const std::string &line) {
  static const std::regex re(R"(^\s*Error:\s*measure\s+([A-Za-z_][A-Za-z0-9_]*))");
  std::smatch m;
  return std::regex_search(line, m, re) ? report::lowerCase(m[1]) : "";
}

struct PointLog {
  bool started = false, done = false;
  size_t startLine = 0;
  std::string error;              // the first error line it owns
  std::vector<std::string> lines; // every error line it owns (until a retry)
};

// "Timestep too small", or the "aborted" line after it.
bool givesUp(const std::string &line) {
  return line.find("imestep too small") != std::string::npos ||
         line.find("simulation(s) aborted") != std::string::npos;
}

// `NOTCH_RETRY` (retryText): the transient gave up and runs again on a
// shifted step grid. It clears the point's errors when all of them are that
// give-up -- ngspice gives up when its steps land an ulp short of a
// breakpoint or the stop time -- and leaves any other error standing; the
// second run's errors count as any.
void retried(PointLog &p) {
  for (auto &l : p.lines)
    if (!givesUp(l))
      return;
  p.error.clear();
  p.lines.clear();
}

// What one error line means for the point that owns it: what ngspice
// prints after NOTCH_DONE i and before the next point belongs to point i;
// before the first point, to every point (owner < 0).
void ownError(std::vector<PointLog> &pts, long owner, const std::string &line, size_t lineNo,
              const std::vector<std::string> &measures, std::string &outside) {
  if (!failedMeasure(line).empty() && owner >= 0) {
    // A measure that failed is a missing value: an outcome for an optional
    // measure, an error (SPICE-3) for a required one -- both judged later.
    if (std::find(measures.begin(), measures.end(), failedMeasure(line)) != measures.end())
      return;
  }
  std::string at = "(log line " + std::to_string(lineNo) + "): " + line;
  if (owner < 0) {
    if (outside.empty())
      outside = at;
    return;
  }
  auto &p = pts[owner];
  p.lines.push_back(line);
  if (p.error.empty())
    p.error = at;
}
} // namespace

std::vector<PointResult> parseBatchLog(const std::string &logText, const std::string &logName,
                                       const BatchLogSpec &spec, double *analysisSeconds) {
  const size_t count = spec.count;
  std::vector<PointResult> out(count);
  std::vector<PointLog> pts(count);
  std::string outside; // an error before the first point: it owns them all
  std::vector<std::string> measures;
  for (auto &n : spec.names)
    measures.push_back(report::lowerCase(n));
  std::istringstream in(logText);
  std::string line;
  long cur = -1, owner = -1;
  size_t lineNo = 0;
  static const std::regex measLine(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+))");
  static const std::regex tranTime(R"(Transient analysis time\s*=\s*(\S+))");
  // A value read from its full-precision echo is not overwritten by the
  // card's own shorter line.
  std::vector<std::map<std::string, bool>> full(count);
  lineNo = spec.lineOffset;
  while (std::getline(in, line)) {
    ++lineNo;
    if (line.rfind("NOTCH_POINT ", 0) == 0 || line.rfind("NOTCH_DONE ", 0) == 0) {
      bool start = line[6] == 'P';
      long i = std::stol(line.substr(start ? 12 : 11)) - (long)spec.first;
      if (i < 0 || (size_t)i >= count) {
        if (outside.empty())
          outside = "(log line " + std::to_string(lineNo) + "): point " +
                    std::to_string(i + (long)spec.first) + " is not in this batch";
        continue;
      }
      (start ? pts[i].started : pts[i].done) = true;
      if (start)
        pts[i].startLine = lineNo;
      cur = start ? i : -1;
      owner = i;
      continue;
    }
    if (line == "NOTCH_RETRY" && cur >= 0) {
      retried(pts[cur]);
      continue;
    }
    if (isSimulatorError(line)) {
      ownError(pts, owner, line, lineNo, measures, outside);
      continue;
    }
    std::smatch m;
    if (cur < 0)
      continue;
    if (analysisSeconds && std::regex_search(line, m, tranTime)) {
      double t;
      if (report::parseNumber(m[1], t))
        *analysisSeconds += t;
      continue;
    }
    if (std::regex_search(line, m, measLine)) {
      std::string got = report::lowerCase(m[1]);
      bool echo = got.size() > deck::kFullSuffix.size() &&
                  got.compare(got.size() - deck::kFullSuffix.size(), std::string::npos,
                              deck::kFullSuffix) == 0;
      if (echo)
        got.resize(got.size() - deck::kFullSuffix.size());
      for (auto &want : spec.names) {
        double v;
        if (report::lowerCase(want) != got || !report::parseNumber(m[2], v) || (!echo && full[cur][want]))
          continue;
        out[cur].values[want] = v;
        full[cur][want] = echo;
      }
    }
  }
  for (size_t i = 0; i < count; ++i) {
    auto &r = out[i];
    std::string at = logName + " point " + std::to_string(i + spec.first);
    if (!pts[i].started || !pts[i].done) {
      r.error = "SPICE-2 ngspice stopped before finishing " + at;
      r.values.clear();
      continue;
    }
    if (!outside.empty() || !pts[i].error.empty()) {
      r.error = !pts[i].error.empty()
                    ? "SPICE-6 ngspice error in " + at + " " + pts[i].error
                    : "SPICE-7 ngspice error before the first point of " + logName + " " +
                          outside;
      r.values.clear();
      continue;
    }
    std::string missing;
    for (auto &n : spec.required)
      if (!r.values.count(n))
        missing += (missing.empty() ? "" : ", ") + n;
    if (!missing.empty()) {
      r.error = "SPICE-3 measure failed: " + missing + " (" + at + ", log line " +
                std::to_string(pts[i].startLine) + ")";
      continue;
    }
    r.ok = true;
  }
  return out;
}

namespace {
struct ProcResult {
  int status = -1;
  std::string error;
};

// Starts `ngspice -b -o LOG DECK` in `dir` with posix_spawn (the caller runs
// worker threads, so no fork), its own output going to LOG in the order it
// was written (stdout and stderr interleaved by ngspice itself), and waits.
ProcResult runProcess(const std::string &ngspice, const std::string &dir,
                      const std::string &deck, const std::string &log) {
  ProcResult pr;
  posix_spawn_file_actions_t fa;
  posix_spawn_file_actions_init(&fa);
  posix_spawn_file_actions_addchdir_np(&fa, dir.c_str());
  std::string banner = dir + "/ngspice.stdout";
  posix_spawn_file_actions_addopen(&fa, 1, banner.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
  posix_spawn_file_actions_adddup2(&fa, 1, 2);
  posix_spawn_file_actions_addopen(&fa, 0, "/dev/null", O_RDONLY, 0);
  pid_t pid = spawnNgspice(ngspice, {"-b", "-o", log, deck}, &fa,
                           SessionOptions().precision, pr.error);
  posix_spawn_file_actions_destroy(&fa);
  if (pid < 0)
    return pr;
  int status = 0;
  ::waitpid(pid, &status, 0);
  pr.status = status;
  return pr;
}
} // namespace

// A point's parameters must be `.param` names of the deck: ngspice's
// alterparam with an unknown name prints an error and runs the default.
std::string undefinedParams(const deck::DeckTemplate &deck, const Point &point) {
  std::string bad;
  for (auto &[name, value] : point.params) {
    bool known = false;
    for (auto &p : deck.params)
      known = known || report::lowerCase(p) == report::lowerCase(name);
    if (!known)
      bad += (bad.empty() ? "" : ", ") + name;
  }
  return bad;
}

namespace {
// One worker's share: its deck text and what the log parser needs are made
// before the threads start, so a worker only writes, spawns and reads.
struct Batch {
  std::vector<size_t> points;
  std::string dir, text;
  BatchLogSpec spec;
  ProcResult proc;
  std::vector<PointResult> parsed;
  double analysis = 0;
};

// A worker thread: nothing may escape it, so a failure of its own (a file it
// cannot write) becomes every one of its points' error.
void runBatch(Batch &b, const RunnerOptions &opt) {
  try {
    fs::create_directories(b.dir);
    fs::copy_file(opt.spinit, b.dir + "/.spiceinit", fs::copy_options::overwrite_existing);
    report::writeFileAtomic(b.dir + "/batch.sp", b.text);
    std::string log = b.dir + "/batch.log";
    fs::remove(log);
    b.proc = runProcess(opt.ngspice, b.dir, "batch.sp", log);
    b.parsed = parseBatchLog(readAll(log), log, b.spec, &b.analysis);
    if (!b.proc.error.empty())
      for (auto &r : b.parsed)
        r.error = b.proc.error;
  } catch (const std::exception &e) {
    b.parsed.assign(b.spec.count, PointResult());
    for (auto &r : b.parsed)
      r.error = std::string("SPICE-11 worker in ") + b.dir + ": " + e.what();
  }
}
} // namespace

namespace {
std::mutex progressMutex;
std::chrono::steady_clock::time_point progressStart = std::chrono::steady_clock::now();

// A failure that says nothing about the point (its ngspice died or could
// not start, or its worker failed) is not cached: a rerun tries again.
bool transientFailure(const std::string &error) {
  for (const char *id : {"SPICE-2 ", "SPICE-9 ", "SPICE-11 ", "SPICE-12 "})
    if (error.rfind(id, 0) == 0)
      return true;
  return false;
}

// Progress of one call: a line at every tenth of its points and at its end.
struct Progress {
  std::string label;
  size_t total = 0, cached = 0, done = 0, failed = 0, sessions = 0;
  size_t nextLine = 0;
  Progress(const RunnerOptions &opt, size_t points, size_t toRun)
      : label(opt.label.empty() ? opt.workDir : opt.label), total(toRun),
        cached(points - toRun) {}
  void point(bool ok, size_t sessionsStarted, const std::string &error) {
    ++done;
    sessions += sessionsStarted;
    if (!ok) {
      ++failed;
      printLine("error: " + label + ": " + error);
    }
    if (done >= nextLine || done == total) {
      line();
      nextLine = done + std::max<size_t>(1, (total + 9) / 10);
    }
  }
  void line() const {
    progressLine(label + ": " + std::to_string(done + cached) + "/" +
                 std::to_string(total + cached) + " points (" + std::to_string(cached) +
                 " cached, " + std::to_string(failed) + " failed, " + std::to_string(sessions) +
                 " ngspice started)");
  }
};
} // namespace

void progressLine(const std::string &text) {
  double t = std::chrono::duration<double>(std::chrono::steady_clock::now() - progressStart)
                 .count();
  char el[32];
  std::snprintf(el, sizeof el, "[%7.1f s] ", t);
  printLine(el + text);
}

void printLine(const std::string &text) {
  std::lock_guard<std::mutex> lk(progressMutex);
  std::cerr << "notch: " << text << std::endl;
}

std::string Runner::vectorTmp(const std::string &hash) const {
  return opt_.saveVectors.empty() ? "" : opt_.cacheDir + "/" + hash + ".vec.tmp";
}

void Runner::settle(PointResult &r, PointResult got, const std::string &where) const {
  got.hash = r.hash; // the cache key the lookup made
  r = std::move(got);
  if (!opt_.saveVectors.empty() && r.ok) {
    std::string tmp = vectorTmp(r.hash);
    r.vectorFile = opt_.cacheDir + "/" + r.hash + ".vec";
    if (fs::exists(tmp)) {
      fs::rename(tmp, r.vectorFile);
    } else {
      r.ok = false;
      r.error = "SPICE-4 no vectors written for " + where;
    }
  }
  if (!transientFailure(r.error))
    storeCached(r);
}

std::vector<PointResult> Runner::run(const deck::DeckTemplate &deck,
                                     const std::vector<Point> &points) {
  std::vector<PointResult> results(points.size());
  std::vector<size_t> todo;
  // A point's cache key: the hash of its single deck and of what that deck
  // reads (the included files' contents, the vectors it saves).
  const auto inputs = includedHashes(deck);
  for (size_t i = 0; i < points.size(); ++i) {
    std::string bad = undefinedParams(deck, points[i]);
    if (!bad.empty()) {
      results[i].error = "SPICE-8 point " + std::to_string(i) + " sets " + bad +
                         ", which " + deck.path + " does not define with .param";
      continue;
    }
    std::string text = singleDeck(deck, points[i]);
    std::string h = cacheKey(text, inputs);
    if (loadCached(h, results[i])) {
      ++stats_.pointsCached;
      continue;
    }
    results[i].hash = h;
    // Every point is a deck file of its own, beside its cached result.
    report::writeFileAtomic(opt_.cacheDir + "/" + h + ".sp", text);
    todo.push_back(i);
  }
  if (!todo.empty() && !fs::exists(opt_.cacheDir + "/.spiceinit"))
    fs::copy_file(opt_.spinit, opt_.cacheDir + "/.spiceinit",
                  fs::copy_options::overwrite_existing);
  if (opt_.pool)
    runPooled(deck, points, todo, results);
  else
    runBatches(deck, points, todo, results);
  stats_.pointsRun += (int)todo.size();
  return results;
}

void Runner::runPooled(const deck::DeckTemplate &deck, const std::vector<Point> &points,
                       const std::vector<size_t> &todo, std::vector<PointResult> &results) {
  Progress prog(opt_, points.size(), todo.size());
  if (todo.empty()) {
    prog.line();
    return;
  }
  PoolDeck pd;
  pd.netlist = runNetlist(deck) + ".end\n";
  pd.key = deck::contentHash(pd.netlist);
  pd.setup = kSetup;
  pd.name = deck.path;
  std::vector<PoolTask> tasks;
  for (size_t i : todo) {
    PoolTask t;
    t.body = pointBody(deck, points[i], vectorTmp(results[i].hash), opt_.saveVectors);
    t.spec.names = deck.measureNames;
    t.spec.required = deck.required();
    t.spec.count = 1;
    tasks.push_back(std::move(t));
  }
  // Each point is settled (its vectors moved, its result cached) as it
  // finishes, so an interrupted run loses no finished point.
  Pool::Done done = [&](size_t k, const PoolResult &pr) {
    PointResult &r = results[todo[k]];
    settle(r, pr.result, deck.path + " point " + std::to_string(todo[k]));
    prog.point(r.ok, pr.startedSession ? 1 : 0, "point " + std::to_string(todo[k]) + ": " + r.error);
  };
  auto out = opt_.pool->run(pd, tasks, done);
  for (auto &o : out) {
    stats_.analysisSeconds += o.analysis;
    stats_.processes += o.startedSession ? 1 : 0;
  }
}

void Runner::runBatches(const deck::DeckTemplate &deck, const std::vector<Point> &points,
                        const std::vector<size_t> &todo, std::vector<PointResult> &results) {
  if (todo.empty())
    return;
  // A worker pays the model load once: give each at least kMinPoints.
  const int kMinPoints = 4;
  int workers = std::max(1, std::min<int>(opt_.jobs, (int)todo.size() / kMinPoints));
  std::vector<Batch> batches(workers);
  for (size_t k = 0; k < todo.size(); ++k)
    batches[k % workers].points.push_back(todo[k]);
  for (auto &b : batches) {
    // Worker folder named by the hash of its first point: stable and unique.
    b.dir = opt_.workDir + "/w" + results[b.points[0]].hash.substr(0, 12);
    std::ostringstream d;
    d << runNetlist(deck) << ".control\n" << kSetup;
    for (size_t k = 0; k < b.points.size(); ++k) {
      const Point &p = points[b.points[k]];
      d << wrapPoint(k, pointBody(deck, p, vectorTmp(results[b.points[k]].hash),
                                  opt_.saveVectors));
    }
    d << "quit\n.endc\n.end\n";
    b.text = d.str();
    b.spec.names = deck.measureNames;
    b.spec.required = deck.required();
    b.spec.count = b.points.size();
  }
  std::vector<std::thread> threads;
  for (auto &b : batches)
    threads.emplace_back([&b, this] { runBatch(b, opt_); });
  for (auto &t : threads)
    t.join();
  Progress prog(opt_, points.size(), todo.size());
  prog.nextLine = todo.size(); // one line, at the end: a batch reports when it ends
  for (auto &b : batches) {
    for (size_t k = 0; k < b.points.size(); ++k) {
      PointResult &r = results[b.points[k]];
      settle(r, b.parsed[k], b.dir + "/batch.log");
      prog.point(r.ok, k == 0 ? 1 : 0, "point " + std::to_string(b.points[k]) + ": " + r.error);
    }
    stats_.analysisSeconds += b.analysis;
  }
  stats_.processes += workers;
}

} // namespace notch::spice
