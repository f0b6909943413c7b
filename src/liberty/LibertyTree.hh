// Generic Liberty syntax tree: groups and attributes, each with the line it
// came from. Meaning is given by LibertyReader; this layer knows no names.
#pragma once

#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace notch::liberty {

// Error raised for malformed input. what() reads
//   "LIB-<id> <file> line <N>: <message>"
class LibertyError : public std::runtime_error {
public:
  LibertyError(int id, std::string file, int line, const std::string &msg);
  int id() const { return id_; }
  const std::string &file() const { return file_; }
  int line() const { return line_; }

private:
  int id_;
  std::string file_;
  int line_;
};

// One value of an attribute. `quoted` is true for "..." strings; the quotes
// are not part of `text`. Numbers keep their source text.
struct LibertyValue {
  std::string text;
  bool quoted = false;
  bool isNumber() const;
  double number() const; // throws std::invalid_argument if not a number
};

// `name : value ;` is simple; `name (v1, v2, ...) ;` is complex.
struct LibertyAttr {
  std::string name;
  std::vector<LibertyValue> values;
  bool complex = false;
  int line = 0;
};

struct LibertyGroup {
  std::string type;                 // e.g. "cell"
  std::vector<LibertyValue> params; // e.g. "sky130_fd_sc_hd__dfxtp_1"
  int line = 0;
  std::vector<LibertyAttr> attrs;   // in source order
  std::vector<std::unique_ptr<LibertyGroup>> groups; // in source order

  // First parameter's text, or "" when the group has none.
  std::string name() const;
  const LibertyAttr *attr(const std::string &name) const;
  std::vector<const LibertyGroup *> groupsOf(const std::string &type) const;
  // First child of `type` whose first parameter is `name`.
  const LibertyGroup *find(const std::string &type,
                           const std::string &name) const;

  // Builders used by the characterizer before writing.
  LibertyGroup &addGroup(const std::string &type,
                         std::vector<LibertyValue> params = {});
  void setSimple(const std::string &name, const std::string &text,
                 bool quoted = false);
  void addComplex(const std::string &name, std::vector<LibertyValue> values);
};

// Parse a whole file (one top-level `library` group). Throws LibertyError.
std::unique_ptr<LibertyGroup> parseLibertyFile(const std::string &path);
// Parse text; `fileName` is used in messages only.
std::unique_ptr<LibertyGroup> parseLibertyString(const std::string &text,
                                                 const std::string &fileName);

} // namespace notch::liberty
