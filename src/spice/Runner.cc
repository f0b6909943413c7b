#include "spice/Runner.hh"

#include "deck/Hash.hh"
#include "report/AtomicFile.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <sys/resource.h>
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

std::string Runner::controlFor(const deck::DeckTemplate &deck,
                               const Point &point, size_t index,
                               const std::string &vecFile) const {
  std::ostringstream c;
  for (auto &[name, value] : point.params)
    c << "alterparam " << name << "=" << deck::paramValue(value) << "\n";
  c << "reset\n";
  c << "echo NOTCH_POINT " << index << "\n";
  c << substPoint(deck.analysis, point) << "\n";
  for (auto &m : deck.measures)
    c << substPoint(m, point) << "\n";
  for (auto &v : deck.printed)
    c << "print " << v << "\n";
  if (!vecFile.empty() && !opt_.saveVectors.empty()) {
    c << "wrdata " << vecFile;
    for (auto &v : opt_.saveVectors)
      c << " " << v;
    c << "\n";
  }
  c << "rusage trantime\n";
  c << "echo NOTCH_DONE " << index << "\n";
  c << "destroy all\n";
  return c.str();
}

static const char *kControlHead =
    ".control\nset num_threads=1\nset numdgt=15\nset wr_singlescale\n";

std::string Runner::singleDeck(const deck::DeckTemplate &deck,
                               const Point &point) const {
  return deck.netlist + kControlHead + controlFor(deck, point, 0, "") +
         ".endc\n.end\n";
}

std::string Runner::keyFor(const deck::DeckTemplate &deck,
                           const Point &point) const {
  std::string key = singleDeck(deck, point);
  for (auto &f : includedFiles(deck.netlist))
    key += "\n" + f + " " + (fs::exists(f) ? deck::fileHash(f) : "missing");
  for (auto &v : opt_.saveVectors)
    key += "\nsave " + v;
  return deck::contentHash(key);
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

static bool parseNumber(const std::string &s, double &v) {
  char *end = nullptr;
  v = std::strtod(s.c_str(), &end);
  return end != s.c_str() && std::isfinite(v);
}

std::vector<PointResult> parseBatchLog(const std::string &logText,
                                       const std::string &logName,
                                       const std::vector<std::string> &names,
                                       const std::vector<std::string> &required,
                                       size_t count, double *analysisSeconds) {
  std::vector<PointResult> out(count);
  std::vector<bool> started(count, false), done(count, false);
  std::istringstream in(logText);
  std::string line;
  long cur = -1;
  size_t lineNo = 0;
  std::vector<size_t> startLine(count, 0);
  static const std::regex measLine(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+))");
  static const std::regex tranTime(R"(Transient analysis time\s*=\s*(\S+))");
  while (std::getline(in, line)) {
    ++lineNo;
    if (line.rfind("NOTCH_POINT ", 0) == 0) {
      cur = std::stol(line.substr(12));
      if (cur >= 0 && (size_t)cur < count) {
        started[cur] = true;
        startLine[cur] = lineNo;
      } else {
        cur = -1;
      }
      continue;
    }
    if (line.rfind("NOTCH_DONE ", 0) == 0) {
      long i = std::stol(line.substr(11));
      if (i >= 0 && (size_t)i < count)
        done[i] = true;
      cur = -1;
      continue;
    }
    if (cur < 0)
      continue;
    std::smatch m;
    if (analysisSeconds && std::regex_search(line, m, tranTime)) {
      double t;
      if (parseNumber(m[1], t))
        *analysisSeconds += t;
      continue;
    }
    if (std::regex_search(line, m, measLine)) {
      std::string name = m[1];
      std::string lname = name;
      std::transform(lname.begin(), lname.end(), lname.begin(), ::tolower);
      for (auto &want : names) {
        std::string lw = want;
        std::transform(lw.begin(), lw.end(), lw.begin(), ::tolower);
        double v;
        if (lw == lname && parseNumber(m[2], v))
          out[cur].values[want] = v;
      }
    }
  }
  for (size_t i = 0; i < count; ++i) {
    auto &r = out[i];
    std::string at = logName + " point " + std::to_string(i);
    if (!started[i] || !done[i]) {
      r.error = "SPICE-2 ngspice stopped before finishing " + at;
      r.values.clear();
      continue;
    }
    std::string missing;
    for (auto &n : required)
      if (!r.values.count(n))
        missing += (missing.empty() ? "" : ", ") + n;
    if (!missing.empty()) {
      r.error = "SPICE-3 measure failed: " + missing + " (" + at + ", log line " +
                std::to_string(startLine[i]) + ")";
      continue;
    }
    r.ok = true;
  }
  return out;
}

namespace {
struct ProcResult {
  int status = -1;
  double cpu = 0;
};

ProcResult runProcess(const std::string &ngspice, const std::string &dir,
                      const std::string &deck, const std::string &log) {
  ProcResult pr;
  pid_t pid = ::fork();
  if (pid == 0) {
    if (::chdir(dir.c_str()) != 0)
      ::_exit(127);
    std::FILE *f = std::freopen(log.c_str(), "w", stdout);
    if (!f)
      ::_exit(127);
    ::dup2(::fileno(stdout), 2);
    ::execlp(ngspice.c_str(), ngspice.c_str(), "-b", deck.c_str(),
             (char *)nullptr);
    ::_exit(127);
  }
  if (pid < 0)
    return pr;
  int status = 0;
  struct rusage ru {};
  ::wait4(pid, &status, 0, &ru);
  pr.status = status;
  pr.cpu = ru.ru_utime.tv_sec + ru.ru_utime.tv_usec * 1e-6 +
           ru.ru_stime.tv_sec + ru.ru_stime.tv_usec * 1e-6;
  return pr;
}
} // namespace

std::vector<PointResult> Runner::run(const deck::DeckTemplate &deck,
                                     const std::vector<Point> &points) {
  std::vector<PointResult> results(points.size());
  std::vector<size_t> todo;
  for (size_t i = 0; i < points.size(); ++i) {
    std::string h = keyFor(deck, points[i]);
    if (loadCached(h, results[i])) {
      ++stats_.pointsCached;
      continue;
    }
    results[i].hash = h;
    todo.push_back(i);
  }
  if (todo.empty())
    return results;

  // A worker pays the model load once: give each at least kMinPoints.
  const int kMinPoints = 4;
  int workers = std::max(1, std::min<int>(opt_.jobs, (int)todo.size() / kMinPoints));
  std::vector<std::vector<size_t>> chunks(workers);
  for (size_t k = 0; k < todo.size(); ++k)
    chunks[k % workers].push_back(todo[k]);

  std::vector<double> anal(workers, 0), cpu(workers, 0);
  std::vector<std::thread> threads;
  for (int w = 0; w < workers; ++w) {
    threads.emplace_back([&, w] {
      const auto &chunk = chunks[w];
      // Worker folder named by the hash of its first point: stable and unique.
      std::string dir = opt_.workDir + "/w" + results[chunk[0]].hash.substr(0, 12);
      fs::create_directories(dir);
      fs::copy_file(opt_.spinit, dir + "/.spiceinit",
                    fs::copy_options::overwrite_existing);
      std::ostringstream d;
      d << deck.netlist << kControlHead;
      for (size_t k = 0; k < chunk.size(); ++k) {
        std::string vec;
        if (!opt_.saveVectors.empty())
          vec = opt_.cacheDir + "/" + results[chunk[k]].hash + ".vec.tmp";
        d << controlFor(deck, points[chunk[k]], k, vec);
      }
      d << ".endc\n.end\n";
      std::string deckPath = dir + "/batch.sp";
      report::writeFileAtomic(deckPath, d.str());
      std::string log = dir + "/batch.log";
      ProcResult pr = runProcess(opt_.ngspice, dir, "batch.sp", log);
      cpu[w] = pr.cpu;
      std::vector<std::string> names = deck.measureNames;
      auto parsed = parseBatchLog(readAll(log), log, names, deck.required(), chunk.size(), &anal[w]);
      for (size_t k = 0; k < chunk.size(); ++k) {
        PointResult &r = results[chunk[k]];
        std::string hash = r.hash;
        r = parsed[k];
        r.hash = hash;
        if (!opt_.saveVectors.empty() && r.ok) {
          std::string tmp = opt_.cacheDir + "/" + hash + ".vec.tmp";
          r.vectorFile = opt_.cacheDir + "/" + hash + ".vec";
          if (fs::exists(tmp))
            fs::rename(tmp, r.vectorFile);
          else {
            r.ok = false;
            r.error = "SPICE-4 no vectors written for " + log;
          }
        }
        // A process that died says nothing about the point: not cached.
        if (r.error.rfind("SPICE-2", 0) != 0)
          storeCached(r);
      }
    });
  }
  for (auto &t : threads)
    t.join();
  stats_.processes += workers;
  stats_.pointsRun += (int)todo.size();
  for (int w = 0; w < workers; ++w) {
    stats_.analysisSeconds += anal[w];
    stats_.cpuSeconds += cpu[w];
  }
  return results;
}

} // namespace notch::spice
