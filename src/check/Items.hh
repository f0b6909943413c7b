// The specification's items (spec/items.tsv: item, what, proof) against a
// run: an item is built when every proof it names is in the run and held --
// gate:<id> (a gate that ran and did not fail: PASS, a listed figure GAP or
// an EXCLUDED arc, with every case of it as expected), check:<name> (a flow
// check that passed), test:<Suite.Name> (a unit test that passed). An item
// not built must stand on GAPS.tsv as an `unbuilt` row with its id; one
// built must not. Errors name file and line (ITEMS-n).
#pragma once

#include "qa/Gaps.hh"

#include <map>
#include <string>
#include <vector>

namespace notch::check {

struct Item {
  std::string id, what;
  std::vector<std::string> proofs; // empty: no proof exists yet ("-")
  std::string file;
  int line = 0;
};

std::vector<Item> readItems(const std::string &path);

// What the run showed: proof name -> held (true) or failed (false).
struct ProofLedger {
  std::map<std::string, bool> held;
  void addGateListing(const std::string &path); // notch gate --listing
  void addChecks(const std::string &path);      // "<name>\t<PASS|FAIL>" lines
  void addGtestXml(const std::string &path);    // --gtest_output=xml
};

enum class ItemState { built, unbuilt, failed };

struct ItemVerdict {
  std::string id;
  ItemState state = ItemState::failed;
  std::string note;
};

// One verdict per item, then one per unbuilt row naming no item.
std::vector<ItemVerdict> judgeItems(const std::vector<Item> &items,
                                    const std::vector<qa::GapRow> &gaps,
                                    const ProofLedger &ledger);

std::string renderItems(const std::vector<ItemVerdict> &v);

} // namespace notch::check
