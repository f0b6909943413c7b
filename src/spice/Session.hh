// One persistent ngspice: `ngspice -p` (pipe mode) started in its own
// folder with posix_spawn, its standard input and output pipes held by the
// pool worker that owns it. It sources one netlist once (the ~5 s model load)
// and then runs point after point, each a block of control commands between
// `echo NOTCH_POINT k` and `echo NOTCH_DONE k`: `alterparam` + `reset` +
// analysis, after which ngspice evaluates the netlist's `.meas` cards.
//
// Pipe mode runs the very binary a deck run alone with `ngspice -b` runs, so a
// point gives the same numbers either way; ngspice flushes its output before
// it reads the next command, and its error stream shares the pipe, so every
// line stands with the command that printed it. A session that dies (EOF on
// the pipe) fails the point it was running, and only that point.
#pragma once

#include <spawn.h>
#include <string>
#include <sys/types.h>
#include <vector>

namespace notch::spice {

struct SessionOptions {
  std::string ngspice = "ngspice";
  std::string spinit;   // copied as .spiceinit into the session's folder
  std::string precision = "16"; // NGSPICE_MEAS_PRECISION: digits after the point
};

// The environment every ngspice NOTCH starts gets: the caller's, with one
// thread (OMP_NUM_THREADS=1) and measures printed at full precision.
std::vector<std::string> ngspiceEnvironment(const std::string &precision);

// Starts `ngspice ARGS...` with posix_spawn (the callers are threads: no
// fork) in that environment and with the given file actions; returns its
// pid, or -1 with `error` set.
pid_t spawnNgspice(const std::string &ngspice, const std::vector<std::string> &args,
                   const posix_spawn_file_actions_t *actions, const std::string &precision,
                   std::string &error);

class Session {
public:
  // Starts ngspice in `dir` and sources `netlistFile` (a file in `dir`),
  // followed by the `setup` control lines. Check loadError() after.
  Session(const std::string &dir, const std::string &netlistFile, const std::string &setup,
          const SessionOptions &opt);
  ~Session(); // quit, then reap
  Session(const Session &) = delete;
  Session &operator=(const Session &) = delete;

  // Output of the load, for the log parser (errors there own every point).
  const std::string &loadText() const { return loadText_; }
  // Empty when the load finished; else why it did not (ngspice exited).
  const std::string &startError() const { return startError_; }
  bool alive() const { return alive_; }

  struct Out {
    std::string text; // the point's lines, from its echo to NOTCH_DONE k
    bool finished = false; // NOTCH_DONE k was read; else ngspice died
    size_t firstLogLine = 0; // line of `text` in the session log
  };
  // Sends one point's control block and reads up to its `NOTCH_DONE k`.
  Out run(const std::string &control, const std::string &doneMarker);

  const std::string &logPath() const { return logPath_; }
  pid_t pid() const { return pid_; }

private:
  bool send(const std::string &text);
  // Reads lines up to (and with) `marker`; false on EOF.
  bool readUntil(const std::string &marker, std::string &text);
  void appendLog(const std::string &line);
  pid_t pid_ = -1;
  int in_ = -1, out_ = -1;
  bool alive_ = false;
  std::string buffer_, loadText_, startError_, logPath_;
  size_t logLines_ = 0;
  int logFd_ = -1;
};

} // namespace notch::spice
