#include "liberty/LibertyWriter.hh"

#include <cstdio>
#include <fstream>
#include <sstream>

namespace notch::liberty {

namespace {

void writeValue(std::ostream &out, const LibertyValue &v) {
  if (!v.quoted) {
    out << v.text;
    return;
  }
  out << '"';
  for (char c : v.text) {
    if (c == '"' || c == '\\')
      out << '\\';
    out << c;
  }
  out << '"';
}

bool isTableAttr(const std::string &name) {
  return name == "values" || name.rfind("index_", 0) == 0;
}

void writeGroup(std::ostream &out, const LibertyGroup &g, int depth) {
  const std::string ind(depth * 4, ' ');
  out << ind << g.type << " (";
  for (size_t i = 0; i < g.params.size(); i++) {
    if (i)
      out << ", ";
    writeValue(out, g.params[i]);
  }
  out << ") {\n";
  const std::string aind((depth + 1) * 4, ' ');
  for (const auto &a : g.attrs) {
    out << aind << a.name;
    if (!a.complex) {
      out << " : ";
      for (size_t i = 0; i < a.values.size(); i++) {
        if (i)
          out << ' ';
        writeValue(out, a.values[i]);
      }
      out << " ;\n";
      continue;
    }
    // values("row1", \ / "row2"); one row per line like the kit's files.
    const bool rows = a.name == "values" && a.values.size() > 1;
    out << (isTableAttr(a.name) ? "(" : " (");
    for (size_t i = 0; i < a.values.size(); i++) {
      if (i)
        out << (rows ? ", \\\n" + aind + "    " : std::string(", "));
      writeValue(out, a.values[i]);
    }
    out << ");\n";
  }
  for (const auto &c : g.groups)
    writeGroup(out, *c, depth + 1);
  out << ind << "}\n";
}

} // namespace

void writeLiberty(std::ostream &out, const LibertyGroup &root) {
  writeGroup(out, root, 0);
}

void writeLibertyFile(const std::string &path, const LibertyGroup &root) {
  const std::string tmp = path + ".tmp";
  {
    std::ofstream out(tmp, std::ios::binary | std::ios::trunc);
    if (!out)
      throw LibertyError(20, tmp, 0, "cannot open for writing");
    writeLiberty(out, root);
    out.flush();
    if (!out) {
      out.close();
      std::remove(tmp.c_str());
      throw LibertyError(20, tmp, 0, "write failed");
    }
  }
  if (std::rename(tmp.c_str(), path.c_str()) != 0) {
    std::remove(tmp.c_str());
    throw LibertyError(20, path, 0, "cannot rename " + tmp);
  }
}

std::string libNumber(double value, int digits) {
  int n = std::snprintf(nullptr, 0, "%.*f", digits, value);
  std::string s(static_cast<size_t>(n > 0 ? n : 0) + 1, '\0');
  std::snprintf(&s[0], s.size(), "%.*f", digits, value);
  s.resize(static_cast<size_t>(n > 0 ? n : 0));
  // "-0.000" is zero; print it without the sign.
  if (s[0] == '-' && s.find_first_not_of("-0.") == std::string::npos)
    s.erase(0, 1);
  return s;
}

std::string libList(const std::vector<double> &values, int digits) {
  std::string s;
  for (size_t i = 0; i < values.size(); i++) {
    if (i)
      s += ", ";
    s += libNumber(values[i], digits);
  }
  return s;
}

} // namespace notch::liberty
