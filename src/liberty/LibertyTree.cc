#include "liberty/LibertyTree.hh"
#include "liberty/LibertyParseCtx.hh"

#include <cerrno>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace notch::liberty {

namespace {
std::string errorText(int id, const std::string &file, int line,
                      const std::string &msg) {
  return "LIB-" + std::to_string(id) + " " + file + " line " +
         std::to_string(line) + ": " + msg;
}

// strtod over the whole text; false when anything is left over.
bool parseNumber(const std::string &text, double &out) {
  if (text.empty())
    return false;
  const char *b = text.c_str();
  char *end = nullptr;
  errno = 0;
  double v = std::strtod(b, &end);
  if (end == b || *end != '\0' || errno == ERANGE)
    return false;
  out = v;
  return true;
}
} // namespace

LibertyError::LibertyError(int id, std::string file, int line,
                           const std::string &msg)
    : std::runtime_error(errorText(id, file, line, msg)), id_(id),
      file_(std::move(file)), line_(line) {}

bool LibertyValue::isNumber() const {
  double v;
  return parseNumber(text, v);
}

double LibertyValue::number() const {
  double v;
  if (!parseNumber(text, v))
    throw std::invalid_argument("not a number: '" + text + "'");
  return v;
}

std::string LibertyGroup::name() const {
  return params.empty() ? std::string() : params.front().text;
}

const LibertyAttr *LibertyGroup::attr(const std::string &n) const {
  for (const auto &a : attrs)
    if (a.name == n)
      return &a;
  return nullptr;
}

std::vector<const LibertyGroup *>
LibertyGroup::groupsOf(const std::string &t) const {
  std::vector<const LibertyGroup *> out;
  for (const auto &g : groups)
    if (g->type == t)
      out.push_back(g.get());
  return out;
}

const LibertyGroup *LibertyGroup::find(const std::string &t,
                                       const std::string &n) const {
  for (const auto &g : groups)
    if (g->type == t && g->name() == n)
      return g.get();
  return nullptr;
}

LibertyGroup &LibertyGroup::addGroup(const std::string &t,
                                     std::vector<LibertyValue> p) {
  auto g = std::make_unique<LibertyGroup>();
  g->type = t;
  g->params = std::move(p);
  groups.push_back(std::move(g));
  return *groups.back();
}

void LibertyGroup::setSimple(const std::string &n, const std::string &text,
                             bool quoted) {
  for (auto &a : attrs)
    if (a.name == n && !a.complex) {
      a.values = {LibertyValue{text, quoted}};
      return;
    }
  LibertyAttr a;
  a.name = n;
  a.values.push_back(LibertyValue{text, quoted});
  attrs.push_back(std::move(a));
}

void LibertyGroup::addComplex(const std::string &n,
                              std::vector<LibertyValue> v) {
  LibertyAttr a;
  a.name = n;
  a.values = std::move(v);
  a.complex = true;
  attrs.push_back(std::move(a));
}

// ---- parser callbacks ---------------------------------------------------

void LibertyParseCtx::pushValue(std::string *text, bool quoted) {
  vals.push_back(LibertyValue{std::move(*text), quoted});
  delete text;
}

void LibertyParseCtx::addSimple(std::string *name, int line) {
  LibertyAttr a;
  a.name = std::move(*name);
  delete name;
  a.values = std::move(vals);
  vals.clear();
  a.line = line;
  if (!stack.empty())
    stack.back()->attrs.push_back(std::move(a));
}

void LibertyParseCtx::addComplex(std::string *name, int line) {
  LibertyAttr a;
  a.name = std::move(*name);
  delete name;
  a.values = std::move(vals);
  vals.clear();
  a.complex = true;
  a.line = line;
  if (!stack.empty())
    stack.back()->attrs.push_back(std::move(a));
}

void LibertyParseCtx::openGroup(std::string *type, int line) {
  auto g = std::make_unique<LibertyGroup>();
  g->type = std::move(*type);
  delete type;
  g->params = std::move(vals);
  vals.clear();
  g->line = line;
  LibertyGroup *raw = g.get();
  if (stack.empty())
    root = std::move(g);
  else
    stack.back()->groups.push_back(std::move(g));
  stack.push_back(raw);
}

void LibertyParseCtx::closeGroup() {
  if (!stack.empty())
    stack.pop_back();
}

// ---- entry points -------------------------------------------------------

std::unique_ptr<LibertyGroup> parseLibertyString(const std::string &text,
                                                 const std::string &fileName) {
  LibertyParseCtx ctx;
  ctx.file = fileName;
  libertyParseBuffer(text.data(), text.size(), ctx);
  if (ctx.errId != 0)
    throw LibertyError(ctx.errId, fileName, ctx.errLine, ctx.errMsg);
  if (!ctx.root)
    throw LibertyError(kLibErrEmpty, fileName, 1, "no library group");
  return std::move(ctx.root);
}

std::unique_ptr<LibertyGroup> parseLibertyFile(const std::string &path) {
  std::ifstream in(path, std::ios::binary);
  if (!in)
    throw LibertyError(kLibErrOpen, path, 0, "cannot open file");
  std::string text;
  in.seekg(0, std::ios::end);
  std::streamoff size = in.tellg();
  in.seekg(0, std::ios::beg);
  if (size > 0) {
    text.resize(static_cast<size_t>(size));
    in.read(&text[0], size);
    if (!in)
      throw LibertyError(kLibErrOpen, path, 0, "read error");
  }
  return parseLibertyString(text, path);
}

} // namespace notch::liberty
