// Content hash for the deck cache (FNV-1a 64 over the text, twice with
// different seeds -> 128 bits as 32 hex digits).
#pragma once
#include <string>

namespace notch::deck {
std::string contentHash(const std::string &text);
std::string fileHash(const std::string &path); // hash of a file's bytes
} // namespace notch::deck
