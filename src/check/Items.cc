#include "check/Items.hh"

#include "report/Tsv.hh"

#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace notch::check {

std::vector<Item> readItems(const std::string &path) {
  auto t = report::readTsv(path);
  for (const char *c : {"item", "what", "proof"})
    t.col(c);
  std::vector<Item> items;
  std::set<std::string> ids;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    Item it;
    it.id = t.text(i, "item");
    it.what = t.text(i, "what");
    it.file = path;
    it.line = t.lines[i];
    std::string at = path + " line " + std::to_string(it.line);
    if (it.id.empty() || it.what.empty())
      throw std::runtime_error("ITEMS-1 " + at + ": an item has an id and says what it is");
    if (!ids.insert(it.id).second)
      throw std::runtime_error("ITEMS-2 " + at + ": item " + it.id + " is listed twice");
    std::istringstream in(t.text(i, "proof"));
    for (std::string p; in >> p;) {
      if (p == "-")
        continue;
      if (p.rfind("gate:", 0) != 0 && p.rfind("check:", 0) != 0 && p.rfind("test:", 0) != 0)
        throw std::runtime_error("ITEMS-3 " + at + ": proof '" + p +
                                 "' is not gate:<id>, check:<name>, test:<Suite.Name> or -");
      it.proofs.push_back(p);
    }
    items.push_back(it);
  }
  return items;
}

void ProofLedger::addGateListing(const std::string &path) {
  auto t = report::readTsv(path);
  for (size_t i = 0; i < t.rows.size(); ++i) {
    const std::string &v = t.text(i, "verdict");
    bool ok = (v == "PASS" || v == "GAP" || v == "EXCLUDED") &&
              (t.text(i, "ok") == "yes" || t.text(i, "case") == "-");
    std::string key = "gate:" + t.text(i, "id");
    auto f = held.find(key);
    held[key] = (f == held.end() ? true : f->second) && ok;
  }
}

void ProofLedger::addChecks(const std::string &path) {
  std::ifstream in(path);
  if (!in)
    throw std::runtime_error("ITEMS-4 cannot read " + path);
  std::string line;
  for (int n = 1; std::getline(in, line); ++n) {
    auto tab = line.find('\t');
    if (line.empty())
      continue;
    std::string verdict = tab == std::string::npos ? "" : line.substr(tab + 1);
    if (verdict != "PASS" && verdict != "FAIL")
      throw std::runtime_error("ITEMS-5 " + path + " line " + std::to_string(n) +
                               ": '<name>\\t<PASS|FAIL>' expected");
    std::string key = "check:" + line.substr(0, tab);
    auto f = held.find(key);
    held[key] = (f == held.end() ? true : f->second) && verdict == "PASS";
  }
}

namespace {
std::string xmlAttr(const std::string &tag, const std::string &name) {
  std::string k = " " + name + "=\"";
  auto at = tag.find(k);
  if (at == std::string::npos)
    return "";
  at += k.size();
  return tag.substr(at, tag.find('"', at) - at);
}
} // namespace

void ProofLedger::addGtestXml(const std::string &path) {
  std::ifstream in(path);
  if (!in)
    throw std::runtime_error("ITEMS-4 cannot read " + path);
  std::stringstream ss;
  ss << in.rdbuf();
  const std::string x = ss.str();
  for (size_t at = x.find("<testcase "); at != std::string::npos;
       at = x.find("<testcase ", at + 1)) {
    size_t end = x.find('>', at);
    if (end == std::string::npos)
      throw std::runtime_error("ITEMS-6 " + path + ": unterminated testcase");
    std::string tag = x.substr(at, end - at + 1);
    bool selfClosed = tag.size() > 1 && tag[tag.size() - 2] == '/';
    size_t close = selfClosed ? end : x.find("</testcase>", end);
    bool failed = !selfClosed && x.substr(end, close - end).find("<failure") != std::string::npos;
    bool ran = xmlAttr(tag, "status") != "notrun" && xmlAttr(tag, "result") != "skipped";
    std::string key = "test:" + xmlAttr(tag, "classname") + "." + xmlAttr(tag, "name");
    held[key] = ran && !failed;
  }
}

std::vector<ItemVerdict> judgeItems(const std::vector<Item> &items,
                                    const std::vector<qa::GapRow> &gaps,
                                    const ProofLedger &ledger) {
  std::map<std::string, const qa::GapRow *> unbuilt;
  for (auto &g : gaps)
    if (g.kind == qa::RowKind::unbuilt)
      unbuilt[g.id] = &g;
  std::vector<ItemVerdict> out;
  std::set<std::string> seen;
  for (auto &it : items) {
    seen.insert(it.id);
    std::string missing;
    for (auto &p : it.proofs) {
      auto f = ledger.held.find(p);
      if (f == ledger.held.end())
        missing += " " + p + " (not in the run)";
      else if (!f->second)
        missing += " " + p + " (failed)";
    }
    bool built = !it.proofs.empty() && missing.empty();
    auto row = unbuilt.find(it.id);
    ItemVerdict v{it.id, ItemState::failed, ""};
    if (built && row == unbuilt.end())
      v.state = ItemState::built;
    else if (!built && row != unbuilt.end())
      v = {it.id, ItemState::unbuilt, it.proofs.empty() ? "no proof yet" : "missing:" + missing};
    else if (built)
      v.note = "built (every proof held): remove its unbuilt row (" + row->second->file +
               " line " + std::to_string(row->second->line) + ")";
    else
      v.note = "not built and not on the list as unbuilt (" + it.file + " line " +
               std::to_string(it.line) + "):" + (it.proofs.empty() ? " no proof yet" : missing);
    out.push_back(v);
  }
  for (auto &[id, row] : unbuilt)
    if (!seen.count(id))
      out.push_back({id, ItemState::failed,
                     row->file + " line " + std::to_string(row->line) +
                         ": an unbuilt row names no item of the specification"});
  return out;
}

std::string renderItems(const std::vector<ItemVerdict> &v) {
  std::ostringstream o;
  size_t n[3] = {0, 0, 0};
  for (auto &x : v) {
    ++n[(int)x.state];
    const char *s = x.state == ItemState::built     ? "BUILT"
                    : x.state == ItemState::unbuilt ? "UNBUILT"
                                                    : "FAIL";
    o << "ITEM " << s << " " << x.id << (x.note.empty() ? "" : " -- " + x.note) << "\n";
  }
  o << "items: " << n[0] << " built, " << n[1] << " unbuilt (listed), " << n[2] << " failed\n";
  return o.str();
}

} // namespace notch::check
