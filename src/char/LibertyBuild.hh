// Builds the Liberty tree NOTCH writes for one cell at one corner and
// netlist kind. Library conventions (units, thresholds, operating
// conditions, templates, voltage map) are taken from the shipped header, and
// the pins' max_transition / max_capacitance from the shipped cell, so that
// they match (check/Header.hh holds them to it); every table and
// capacitance comes from NOTCH's runs.
#pragma once

#include "char/Constraint.hh"
#include "char/Nldm.hh"
#include "char/Power.hh"
#include "liberty/LibertyTree.hh"

#include <memory>
#include <string>

namespace notch::chr {

struct CellModel {
  std::string cell, corner, kind;
  NldmResult nldm;
  ConstraintResult constraints;
  PowerResult power;
};

std::string libraryName(const std::string &library, const std::string &corner,
                        const std::string &kind);

std::unique_ptr<liberty::LibertyGroup>
buildLibrary(const liberty::LibertyLibrary &shipped, const std::string &libName,
             const std::vector<const CellModel *> &cells);

// Merges per-cell files (same header) into one library; error names the
// file whose header differs.
std::unique_ptr<liberty::LibertyGroup>
mergeLibraries(const std::vector<std::string> &files, const std::string &libName);

} // namespace notch::chr
