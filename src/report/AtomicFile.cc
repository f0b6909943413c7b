#include "report/AtomicFile.hh"

#include <filesystem>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <thread>
#include <unistd.h>

namespace notch::report {

void writeFileAtomic(const std::string &path, const std::string &text) {
  std::string tmp = path + ".tmp." + std::to_string(::getpid()) + "." +
                    std::to_string(std::hash<std::thread::id>()(std::this_thread::get_id()));
  {
    std::ofstream out(tmp, std::ios::binary);
    out << text;
    if (!out)
      throw std::runtime_error("IO-1 cannot write " + tmp);
  }
  std::filesystem::rename(tmp, path);
}

} // namespace notch::report
