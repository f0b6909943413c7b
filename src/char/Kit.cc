#include "char/Kit.hh"
#include "report/Text.hh"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace fs = std::filesystem;

namespace notch::chr {

static void need(const std::string &path, const std::string &what) {
  if (!fs::exists(path))
    throw KitError("KIT-1 " + what + " not found: " + path);
}

Kit findKit(const std::string &pdkRoot, const std::string &pdk,
            const std::string &library) {
  if (pdkRoot.empty() || pdk.empty())
    throw KitError("KIT-2 no kit: set PDK_ROOT and PDK (or --pdk-root/--pdk)");
  Kit k;
  k.root = pdkRoot + "/" + pdk;
  k.library = library;
  need(k.root, "kit " + pdk);
  k.models = k.root + "/libs.tech/combined/sky130.lib.spice";
  k.spinit = k.root + "/libs.tech/combined/spinit";
  need(k.models, "model library");
  need(k.spinit, "spinit");
  need(k.cellNetlist(), "cell netlist");
  return k;
}

std::string Kit::libertyFor(const std::string &corner) const {
  std::string p =
      root + "/libs.ref/" + library + "/lib/" + library + "__" + corner + ".lib";
  need(p, "Liberty for corner " + corner);
  return p;
}

std::string Kit::cellNetlist() const {
  return root + "/libs.ref/" + library + "/spice/" + library + ".spice";
}

std::string Kit::cellName(const std::string &shortName) const {
  if (shortName.rfind(library + "__", 0) == 0)
    return shortName;
  return library + "__" + shortName;
}

Subckt readSubckt(const std::string &path, const std::string &name) {
  std::ifstream in(path);
  if (!in)
    throw KitError("KIT-3 cannot read " + path);
  std::string line;
  int n = 0;
  Subckt s;
  bool inside = false, header = false;
  std::ostringstream text;
  std::string want = report::lowerCase(name);
  while (std::getline(in, line)) {
    ++n;
    std::istringstream ls(line);
    std::string w0, w1;
    ls >> w0 >> w1;
    std::string l0 = report::lowerCase(w0);
    if (!inside && l0 == ".subckt" && report::lowerCase(w1) == want) {
      inside = true;
      header = true;
      s.name = w1;
      s.file = path;
      s.line = n;
      std::string p;
      while (ls >> p)
        if (p.find('=') == std::string::npos)
          s.ports.push_back(p);
    } else if (header && l0 == "+") {
      std::string p = w1;
      if (!p.empty() && p.find('=') == std::string::npos)
        s.ports.push_back(p);
      while (ls >> p)
        if (p.find('=') == std::string::npos)
          s.ports.push_back(p);
    }
    else
      header = false;
    if (inside) {
      text << line << '\n';
      if (l0 == ".ends") {
        s.text = text.str();
        return s;
      }
    }
  }
  if (inside)
    throw KitError("KIT-4 " + path + " line " + std::to_string(s.line) +
                   ": subckt " + name + " has no .ends");
  throw KitError("KIT-5 " + path + ": no subckt " + name);
}

std::string modelCorner(const std::string &corner) {
  auto u = corner.find('_');
  std::string c = corner.substr(0, u);
  static const char *known[] = {"tt", "ss", "ff", "sf", "fs"};
  for (auto k : known)
    if (c == k)
      return c;
  throw KitError("KIT-6 corner '" + corner + "' names no model section");
}

} // namespace notch::chr
