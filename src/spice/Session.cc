#include "spice/Session.hh"

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <fstream>
#include <signal.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

namespace fs = std::filesystem;

namespace notch::spice {

std::vector<std::string> ngspiceEnvironment(const std::string &precision) {
  std::vector<std::string> env;
  for (char **e = environ; e && *e; ++e) {
    std::string kv = *e;
    if (kv.rfind("OMP_NUM_THREADS=", 0) == 0 || kv.rfind("NGSPICE_MEAS_PRECISION=", 0) == 0)
      continue;
    env.push_back(kv);
  }
  env.push_back("OMP_NUM_THREADS=1");
  env.push_back("NGSPICE_MEAS_PRECISION=" + precision);
  return env;
}

pid_t spawnNgspice(const std::string &ngspice, const std::vector<std::string> &args,
                   const posix_spawn_file_actions_t *actions, const std::string &precision,
                   std::string &error) {
  std::vector<std::string> argText = {ngspice};
  argText.insert(argText.end(), args.begin(), args.end());
  auto envText = ngspiceEnvironment(precision);
  auto pointers = [](std::vector<std::string> &v) {
    std::vector<char *> p;
    for (auto &s : v)
      p.push_back(s.data());
    p.push_back(nullptr);
    return p;
  };
  auto argv = pointers(argText), envp = pointers(envText);
  pid_t pid = -1;
  int rc = ::posix_spawnp(&pid, ngspice.c_str(), actions, nullptr, argv.data(), envp.data());
  if (rc != 0) {
    error = "SPICE-9 cannot start " + ngspice + ": " + std::strerror(rc);
    return -1;
  }
  return pid;
}

namespace {
const char *kReady = "NOTCH_READY";
} // namespace

Session::Session(const std::string &dir, const std::string &netlistFile,
                 const std::string &setup, const SessionOptions &opt) {
  // A session that died must not kill its owner when it writes.
  ::signal(SIGPIPE, SIG_IGN);
  fs::create_directories(dir);
  fs::copy_file(opt.spinit, dir + "/.spiceinit", fs::copy_options::overwrite_existing);
  logPath_ = dir + "/session.log";
  logFd_ = ::open(logPath_.c_str(), O_WRONLY | O_CREAT | O_APPEND | O_CLOEXEC, 0644);
  int toChild[2], fromChild[2];
  if (::pipe2(toChild, O_CLOEXEC) != 0 || ::pipe2(fromChild, O_CLOEXEC) != 0) {
    startError_ = std::string("SPICE-12 no pipe for ngspice: ") + std::strerror(errno);
    return;
  }
  posix_spawn_file_actions_t fa;
  posix_spawn_file_actions_init(&fa);
  posix_spawn_file_actions_addchdir_np(&fa, dir.c_str());
  posix_spawn_file_actions_adddup2(&fa, toChild[0], 0);
  posix_spawn_file_actions_adddup2(&fa, fromChild[1], 1);
  posix_spawn_file_actions_adddup2(&fa, fromChild[1], 2);
  pid_ = spawnNgspice(opt.ngspice, {"-p"}, &fa, opt.precision, startError_);
  posix_spawn_file_actions_destroy(&fa);
  ::close(toChild[0]);
  ::close(fromChild[1]);
  in_ = toChild[1];
  out_ = fromChild[0];
  if (pid_ < 0)
    return;
  alive_ = true;
  appendLog("* NOTCH session: ngspice -p in " + dir + ", pid " + std::to_string(pid_));
  std::string load = "source " + netlistFile + "\n" + setup + "echo " + kReady + "\n";
  if (!send(load) || !readUntil(kReady, loadText_)) {
    alive_ = false;
    startError_ = "SPICE-2 ngspice exited while loading " + dir + "/" + netlistFile + " (" +
                  logPath_ + ")";
  }
}

Session::~Session() {
  if (alive_)
    send("quit\n");
  if (in_ >= 0)
    ::close(in_);
  if (out_ >= 0)
    ::close(out_);
  if (pid_ > 0) {
    int status = 0;
    ::waitpid(pid_, &status, 0);
  }
  if (logFd_ >= 0)
    ::close(logFd_);
}

bool Session::send(const std::string &text) {
  size_t done = 0;
  while (done < text.size()) {
    ssize_t n = ::write(in_, text.data() + done, text.size() - done);
    if (n < 0 && errno == EINTR)
      continue;
    if (n <= 0)
      return false;
    done += (size_t)n;
  }
  return true;
}

void Session::appendLog(const std::string &line) {
  ++logLines_;
  if (logFd_ < 0)
    return;
  std::string l = line + "\n";
  ssize_t n = ::write(logFd_, l.data(), l.size());
  (void)n;
}

bool Session::readUntil(const std::string &marker, std::string &text) {
  char chunk[65536];
  while (true) {
    size_t nl;
    while ((nl = buffer_.find('\n')) != std::string::npos) {
      std::string line = buffer_.substr(0, nl);
      buffer_.erase(0, nl + 1);
      appendLog(line);
      text += line + "\n";
      if (line == marker)
        return true;
    }
    ssize_t n = ::read(out_, chunk, sizeof chunk);
    if (n < 0 && errno == EINTR)
      continue;
    if (n <= 0) {
      if (!buffer_.empty()) {
        appendLog(buffer_);
        text += buffer_ + "\n";
        buffer_.clear();
      }
      return false;
    }
    buffer_.append(chunk, (size_t)n);
  }
}

Session::Out Session::run(const std::string &control, const std::string &doneMarker) {
  Out o;
  o.firstLogLine = logLines_ + 1;
  if (!alive_)
    return o;
  o.finished = send(control) && readUntil(doneMarker, o.text);
  if (!o.finished) {
    alive_ = false;
    int status = 0; // reaped here: no zombie is left
    ::waitpid(pid_, &status, 0);
    pid_ = -1;
  }
  return o;
}

} // namespace notch::spice
