// The specification's items against a made-up run (tests/cases/items).
#include "check/Items.hh"

#include <gtest/gtest.h>

#include <map>

using namespace notch;

namespace {
std::string dir() { return std::string(NOTCH_SOURCE_DIR) + "/tests/cases/items/"; }

check::ProofLedger ledger() {
  check::ProofLedger l;
  l.addGateListing(dir() + "listing.tsv");
  l.addChecks(dir() + "checks.tsv");
  l.addGtestXml(dir() + "unit.xml");
  return l;
}

std::map<std::string, check::ItemVerdict> judged(const std::string &gaps) {
  std::map<std::string, check::ItemVerdict> m;
  for (auto &v : check::judgeItems(check::readItems(dir() + "items.tsv"),
                                   qa::readGaps(dir() + gaps), ledger()))
    m[v.id] = v;
  return m;
}

void expectBad(const std::string &name, int line, const std::string &id) {
  std::string what = "(did not throw)";
  try {
    check::readItems(dir() + name);
  } catch (const std::exception &e) {
    what = e.what();
  }
  EXPECT_EQ(what.rfind(id + " ", 0), 0u) << what;
  EXPECT_NE(what.find(name + " line " + std::to_string(line)), std::string::npos) << what;
}
} // namespace

// What each proof kind holds: gates that ran and did not fail (PASS, GAP,
// EXCLUDED) with every case as expected; checks that never failed; tests
// that ran and passed.
TEST(Items, LedgerHoldsOnlyWhatPassed) {
  auto l = ledger();
  EXPECT_TRUE(l.held.at("gate:g_pass"));
  EXPECT_TRUE(l.held.at("gate:g_excluded"));
  EXPECT_TRUE(l.held.at("gate:g_gap"));
  EXPECT_FALSE(l.held.at("gate:g_fail"));
  EXPECT_FALSE(l.held.at("gate:g_badcase"));
  EXPECT_FALSE(l.held.at("gate:g_notrun"));
  EXPECT_TRUE(l.held.at("check:c_pass"));
  EXPECT_FALSE(l.held.at("check:c_fail"));
  EXPECT_TRUE(l.held.at("test:Suite.Passes"));
  EXPECT_FALSE(l.held.at("test:Suite.Fails"));
  EXPECT_FALSE(l.held.at("test:Suite.Skipped"));
  EXPECT_FALSE(l.held.count("gate:g_absent"));
}

// Built and not listed, or not built and listed, hold; the other two fail;
// an unbuilt row naming no item fails.
TEST(Items, EachItemBuiltOrListed) {
  auto m = judged("gaps.tsv");
  for (const char *id : {"built:gate", "built:check", "built:test"})
    EXPECT_EQ(m.at(id).state, check::ItemState::built) << id;
  for (const char *id : {"missing:gate", "failed:gate", "failed:case", "notrun:gate",
                         "failed:check", "failed:test", "skipped:test", "none:yet"})
    EXPECT_EQ(m.at(id).state, check::ItemState::unbuilt) << id;
  EXPECT_EQ(m.at("listed:wrongly").state, check::ItemState::failed);
  EXPECT_NE(m.at("listed:wrongly").note.find("remove its unbuilt row"), std::string::npos);
  EXPECT_EQ(m.at("unlisted:none").state, check::ItemState::failed);
  EXPECT_NE(m.at("unlisted:none").note.find("items.tsv line"), std::string::npos);
  EXPECT_EQ(m.at("orphan:row").state, check::ItemState::failed);
  EXPECT_NE(m.at("orphan:row").note.find("names no item"), std::string::npos);
  EXPECT_NE(m.at("missing:gate").note.find("g_absent (not in the run)"), std::string::npos);
  EXPECT_NE(m.at("failed:gate").note.find("g_fail (failed)"), std::string::npos);
}

// With no unbuilt rows, every item that is not built fails, each naming why.
TEST(Items, NothingListedFailsEveryUnbuiltItem) {
  auto m = judged("../admission/gaps_none.tsv");
  size_t failed = 0;
  for (auto &[id, v] : m)
    failed += v.state == check::ItemState::failed;
  EXPECT_EQ(failed, 9u); // the eight listed ones not built, and unlisted:none
  EXPECT_EQ(m.at("listed:wrongly").state, check::ItemState::built);
  auto text = check::renderItems(check::judgeItems(check::readItems(dir() + "items.tsv"),
                                                   qa::readGaps(dir() + "gaps.tsv"), ledger()));
  EXPECT_NE(text.find("items: 3 built, 8 unbuilt (listed), 3 failed"), std::string::npos) << text;
}

TEST(Items, BadFilesNameFileAndLine) {
  expectBad("bad_proof.tsv", 3, "ITEMS-3");
  expectBad("bad_duplicate.tsv", 3, "ITEMS-2");
}

// The repository's item table reads, and every item says what it is.
TEST(Items, RepoTableReads) {
  auto items = check::readItems(std::string(NOTCH_SOURCE_DIR) + "/spec/items.tsv");
  EXPECT_GE(items.size(), 60u);
  size_t cells = 0, corners = 0;
  for (auto &i : items) {
    cells += i.id.rfind("cell:", 0) == 0;
    corners += i.id.rfind("corner:", 0) == 0;
  }
  EXPECT_EQ(cells, 18u);   // the nine starting cells, each plain and extracted
  EXPECT_EQ(corners, 16u); // the kit's distinct PVT corners for sky130_fd_sc_hd
}
