#include "deck/Hash.hh"

#include <cstdint>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace notch::deck {

static uint64_t fnv1a(const std::string &text, uint64_t seed) {
  uint64_t h = seed;
  for (unsigned char c : text) {
    h ^= c;
    h *= 1099511628211ULL;
  }
  return h;
}

std::string contentHash(const std::string &text) {
  char buf[33];
  std::snprintf(buf, sizeof buf, "%016llx%016llx",
                (unsigned long long)fnv1a(text, 14695981039346656037ULL),
                (unsigned long long)fnv1a(text, 0x9e3779b97f4a7c15ULL));
  return buf;
}

std::string fileHash(const std::string &path) {
  std::ifstream in(path, std::ios::binary);
  if (!in)
    throw std::runtime_error("DECK-3 cannot read " + path);
  std::ostringstream ss;
  ss << in.rdbuf();
  return contentHash(ss.str());
}

} // namespace notch::deck
