// Internal: state shared by the flex scanner and the bison parser for one
// parse. Nothing here is global; the scanner carries a pointer to it as its
// extra data and the parser receives it as a parse parameter.
#pragma once

#include "liberty/LibertyTree.hh"

#include <memory>
#include <string>
#include <vector>

namespace notch::liberty {

// Error ids raised by the syntax layer (what() reads "LIB-<id> ...").
enum LibertySyntaxErrorId {
  kLibErrOpen = 1,           // file cannot be read
  kLibErrSyntax = 2,         // bison syntax error
  kLibErrString = 3,         // unterminated quoted string
  kLibErrComment = 4,        // unterminated /* comment
  kLibErrChar = 5,           // character that starts no token
  kLibErrEofInGroup = 6,     // file ends inside a group (missing '}')
  kLibErrEmpty = 7,          // no group at all
};

struct LibertyParseCtx {
  std::string file;
  std::unique_ptr<LibertyGroup> root;
  std::vector<LibertyGroup *> stack; // open groups, innermost last
  std::vector<LibertyValue> vals;    // values of the statement being read

  // Lines of the last two tokens the scanner returned.
  int prevTokenLine = 0;
  int tokenLine = 0;

  // First error wins.
  int errId = 0;
  int errLine = 0;
  std::string errMsg;

  void error(int id, int line, const std::string &msg) {
    if (errId == 0) {
      errId = id;
      errLine = line;
      errMsg = msg;
    }
  }
  void pushValue(std::string *text, bool quoted);
  void addSimple(std::string *name, int line);
  void addComplex(std::string *name, int line);
  void openGroup(std::string *type, int line);
  void closeGroup();
};

// Implemented in the scanner file: runs scanner + parser over `text`.
// Returns 0 on success; on failure ctx.errId is set.
int libertyParseBuffer(const char *text, size_t len, LibertyParseCtx &ctx);

} // namespace notch::liberty
