#include "deck/DeckTemplate.hh"
#include "report/Text.hh"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

namespace notch::deck {

static std::string where(const std::string &path, int line) {
  return path + " line " + std::to_string(line);
}

static std::string trim(const std::string &s) {
  size_t b = s.find_first_not_of(" \t\r");
  size_t e = s.find_last_not_of(" \t\r");
  return b == std::string::npos ? "" : s.substr(b, e - b + 1);
}

static void parseInto(DeckTemplate &t, const std::string &text) {
  std::istringstream in(text);
  std::string line, section;
  std::ostringstream net;
  int n = 0;
  static const std::regex paramRe(R"(^\.param\s+(.*)$)", std::regex::icase);
  static const std::regex assignRe(R"(([A-Za-z_][A-Za-z0-9_]*)\s*=)");
  static const std::regex measRe(R"(^\.meas(ure)?\s+(\w+)\s+(\w+)\s)",
                                 std::regex::icase);
  t.lets.clear();
  t.measureNames.clear();
  t.cards.clear();
  t.params.clear();
  t.optional.clear();
  t.letNames.clear();
  t.printed.clear();
  t.analysis.clear();
  std::set<std::string> seen;
  while (std::getline(in, line)) {
    ++n;
    std::string s = trim(line);
    if (s.rfind("*==", 0) == 0) {
      section = trim(s.substr(3));
      net << line << '\n';
      continue;
    }
    if (s.rfind("*@analysis", 0) == 0) {
      t.analysis = trim(s.substr(10));
      continue;
    }
    if (section == "measure") {
      if (s.rfind("*@value", 0) == 0) {
        std::string name = trim(s.substr(7));
        if (!seen.insert(name).second)
          throw DeckError("DECK-2 " + where(t.path, n) + ": value '" + name +
                          "' defined twice");
        t.printed.push_back(name);
        t.measureNames.push_back(name);
        continue;
      }
      if (s.rfind("*@optional", 0) == 0) {
        t.optional.push_back(trim(s.substr(10)));
        continue;
      }
      if (s.empty() || s[0] == '*')
        continue;
      static const std::regex onlyPlaceholder(R"(^\{\{[A-Za-z0-9_]+\}\}$)");
      if (std::regex_match(s, onlyPlaceholder))
        continue; // checked once filled
      std::smatch m;
      static const std::regex letRe(R"(^let\s+([A-Za-z_][A-Za-z0-9_]*)\s*=)");
      if (std::regex_search(s, m, letRe)) {
        // A derived value: computed after the analysis, printed by the runner.
        t.lets.push_back(s);
        t.letNames.push_back(m[1]);
        continue;
      }
      if (!std::regex_search(s, m, measRe))
        throw DeckError("DECK-1 " + where(t.path, n) +
                        ": the measure section holds only `.meas` cards and `let` commands");
      std::string name = m[3];
      if (s.find("[[") != std::string::npos)
        throw DeckError("DECK-10 " + where(t.path, n) + ": measure '" + name +
                        "' takes a per-point value as text; write it as a .param name in braces");
      if (name.size() > kFullSuffix.size() &&
          name.compare(name.size() - kFullSuffix.size(), kFullSuffix.size(), kFullSuffix) == 0)
        throw DeckError("DECK-11 " + where(t.path, n) + ": measure name '" + name +
                        "' ends in " + kFullSuffix + ", which the runner's echo cards use");
      if (!seen.insert(name).second)
        throw DeckError("DECK-2 " + where(t.path, n) + ": measure '" + name + "' defined twice");
      t.measureNames.push_back(name);
      t.cards.push_back({name, m[2]});
      net << line << '\n'; // a card of the netlist, evaluated after each analysis
      continue;
    }
    std::string low = report::lowerCase(s);
    if (low.rfind(".control", 0) == 0 || low.rfind(".endc", 0) == 0 ||
        low == ".end")
      throw DeckError("DECK-4 " + where(t.path, n) +
                        ": templates hold no .control/.end; the runner adds them");
    std::smatch m;
    if (std::regex_match(s, m, paramRe)) {
      std::string rest = m[1];
      for (std::sregex_iterator it(rest.begin(), rest.end(), assignRe), e;
           it != e; ++it)
        t.params.push_back((*it)[1]);
    }
    net << line << '\n';
  }
  for (auto &p : t.printed)
    if (std::find(t.letNames.begin(), t.letNames.end(), p) == t.letNames.end())
      throw DeckError("DECK-9 " + t.path + ": `*@value " + p + "` names no `let`");
  for (auto &o : t.optional)
    if (!seen.count(o))
      throw DeckError("DECK-8 " + t.path + ": `*@optional " + o +
                      "` names no measure");
  if (t.analysis.empty())
    throw DeckError("DECK-5 " + t.path + ": no `*@analysis` line");
  t.netlist = net.str();
}

std::vector<std::string> DeckTemplate::required() const {
  std::vector<std::string> r;
  for (auto &n : measureNames)
    if (std::find(optional.begin(), optional.end(), n) == optional.end())
      r.push_back(n);
  return r;
}

DeckTemplate loadTemplate(const std::string &path) {
  std::ifstream in(path);
  if (!in)
    throw DeckError("DECK-6 cannot read template " + path);
  std::ostringstream ss;
  ss << in.rdbuf();
  DeckTemplate t;
  t.path = path;
  t.raw = ss.str();
  parseInto(t, t.raw);
  return t;
}

static std::string fillText(const std::string &text, const std::string &path,
                            const std::map<std::string, std::string> &values) {
  static const std::regex ph(R"(\{\{([A-Za-z0-9_]+)\}\})");
  std::string out;
  std::istringstream in(text);
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    std::string r;
    size_t last = 0;
    for (std::sregex_iterator it(line.begin(), line.end(), ph), e; it != e;
         ++it) {
      auto f = values.find((*it)[1]);
      if (f == values.end())
        throw DeckError("DECK-7 " + where(path, n) + ": placeholder {{" +
                        std::string((*it)[1]) + "}} has no value");
      r += line.substr(last, it->position() - last) + f->second;
      last = it->position() + it->length();
    }
    out += r + line.substr(last) + '\n';
  }
  return out;
}

DeckTemplate fillTemplate(const DeckTemplate &tmpl,
                          const std::map<std::string, std::string> &values) {
  DeckTemplate t;
  t.path = tmpl.path;
  t.raw = fillText(tmpl.raw, tmpl.path, values);
  parseInto(t, t.raw);
  return t;
}

std::string echoCards(const DeckTemplate &t) {
  std::string out;
  for (auto &[name, analysis] : t.cards)
    out += ".meas " + analysis + " " + name + kFullSuffix + " param='" + name + "'\n";
  return out;
}

std::string paramValue(double v) {
  char buf[40];
  std::snprintf(buf, sizeof buf, "%.17g", v);
  return buf;
}

} // namespace notch::deck
