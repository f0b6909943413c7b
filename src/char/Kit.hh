// Where the process kit's files lie, and the cell netlists NOTCH simulates.
// Nothing here is copied into the repository: run folders get what a run needs.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace notch::chr {

class KitError : public std::runtime_error {
public:
  using std::runtime_error::runtime_error;
};

struct Kit {
  std::string root;    // $PDK_ROOT/$PDK
  std::string library; // standard-cell library, e.g. sky130_fd_sc_hd
  std::string models;  // libs.tech/combined/sky130.lib.spice
  std::string spinit;  // libs.tech/combined/spinit
  std::string libertyFor(const std::string &corner) const;
  std::string cellNetlist() const; // the plain SPICE netlist of the library
  std::string cellName(const std::string &shortName) const; // dfxtp_1 -> full
};

// From PDK_ROOT and PDK (or the given overrides). A kit whose files are
// missing is an error naming the path that is missing.
Kit findKit(const std::string &pdkRoot, const std::string &pdk,
            const std::string &library = "sky130_fd_sc_hd");

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::string text; // .subckt ... .ends
  std::string file;
  int line = 0;
};

// The subckt `name` from a SPICE file; error names the file when absent.
Subckt readSubckt(const std::string &path, const std::string &name);

// Model section for a Liberty corner name: "tt_025C_1v80" -> "tt".
std::string modelCorner(const std::string &corner);

} // namespace notch::chr
