#include "liberty/LibertyReader.hh"
#include "liberty/LibertyTree.hh"
#include "liberty/LibertyWriter.hh"
#include "liberty/TableLookup.hh"

#include <gtest/gtest.h>

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>

using namespace notch::liberty;

namespace {

std::string casePath(const std::string &name) {
  return std::string(NOTCH_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

std::string kitLib() {
  const char *root = std::getenv("PDK_ROOT");
  const char *pdk = std::getenv("PDK");
  return std::string(root ? root : "/opt/pdk") + "/" + (pdk ? pdk : "sky130A") +
         "/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

// Structural equality of two trees, ignoring line numbers.
void expectSameTree(const LibertyGroup &a, const LibertyGroup &b,
                    const std::string &where = "") {
  const std::string at = where + "/" + a.type + "(" + a.name() + ")";
  ASSERT_EQ(a.type, b.type) << at;
  ASSERT_EQ(a.params.size(), b.params.size()) << at;
  for (size_t i = 0; i < a.params.size(); i++) {
    EXPECT_EQ(a.params[i].text, b.params[i].text) << at;
    EXPECT_EQ(a.params[i].quoted, b.params[i].quoted) << at;
  }
  ASSERT_EQ(a.attrs.size(), b.attrs.size()) << at;
  for (size_t i = 0; i < a.attrs.size(); i++) {
    const auto &x = a.attrs[i], &y = b.attrs[i];
    EXPECT_EQ(x.name, y.name) << at;
    EXPECT_EQ(x.complex, y.complex) << at << " " << x.name;
    ASSERT_EQ(x.values.size(), y.values.size()) << at << " " << x.name;
    for (size_t j = 0; j < x.values.size(); j++) {
      EXPECT_EQ(x.values[j].text, y.values[j].text) << at << " " << x.name;
      EXPECT_EQ(x.values[j].quoted, y.values[j].quoted) << at << " " << x.name;
    }
  }
  ASSERT_EQ(a.groups.size(), b.groups.size()) << at;
  for (size_t i = 0; i < a.groups.size(); i++)
    expectSameTree(*a.groups[i], *b.groups[i], at);
}

// Runs `f`, expects a LibertyError naming `file` at `line`.
template <class F>
void expectError(F f, const std::string &file, int line, int id = 0) {
  try {
    f();
    FAIL() << "no error for " << file;
  } catch (const LibertyError &e) {
    EXPECT_EQ(e.file(), file) << e.what();
    EXPECT_EQ(e.line(), line) << e.what();
    if (id) {
      EXPECT_EQ(e.id(), id) << e.what();
    }
    const std::string w = e.what();
    EXPECT_NE(w.find(file + " line " + std::to_string(line) + ": "),
              std::string::npos)
        << w;
    EXPECT_EQ(w.rfind("LIB-", 0), 0u) << w;
  }
}

} // namespace

// ---------------------------------------------------------------- syntax

TEST(LibertyParse, SyntaxBasics) {
  const char *text = "/* c */ library (x) {\n"
                     "  a : 1.0e-3 ;\n"
                     "  b : -0.5;\n"
                     "  c : 1ns ;\n"
                     "  d : !A&B;\n"
                     "  e : \"q \\\"x\\\"\";\n"
                     "  f(1, \"two\", three);\n"
                     "  g() { }\n"
                     "  h(\"a\", \\\n"
                     "    \"b\");\n"
                     "  k : a/b;\n"
                     "}\n";
  auto root = parseLibertyString(text, "mem.lib");
  EXPECT_EQ(root->type, "library");
  EXPECT_EQ(root->name(), "x");
  EXPECT_FALSE(root->params[0].quoted);
  EXPECT_EQ(root->line, 1);
  ASSERT_EQ(root->attrs.size(), 8u);
  EXPECT_DOUBLE_EQ(root->attr("a")->values[0].number(), 1e-3);
  EXPECT_TRUE(root->attr("a")->values[0].isNumber());
  EXPECT_EQ(root->attr("a")->line, 2);
  EXPECT_DOUBLE_EQ(root->attr("b")->values[0].number(), -0.5);
  EXPECT_EQ(root->attr("c")->values[0].text, "1ns");
  EXPECT_FALSE(root->attr("c")->values[0].isNumber());
  EXPECT_THROW(root->attr("c")->values[0].number(), std::invalid_argument);
  EXPECT_EQ(root->attr("d")->values[0].text, "!A&B");
  EXPECT_EQ(root->attr("e")->values[0].text, "q \"x\"");
  EXPECT_TRUE(root->attr("e")->values[0].quoted);
  const LibertyAttr *f = root->attr("f");
  ASSERT_TRUE(f->complex);
  ASSERT_EQ(f->values.size(), 3u);
  EXPECT_EQ(f->values[1].text, "two");
  EXPECT_TRUE(f->values[1].quoted);
  EXPECT_FALSE(f->values[2].quoted);
  ASSERT_EQ(root->groups.size(), 1u);
  EXPECT_EQ(root->groups[0]->type, "g");
  EXPECT_TRUE(root->groups[0]->params.empty());
  EXPECT_EQ(root->groups[0]->line, 8);
  EXPECT_EQ(root->attr("h")->values.size(), 2u);
  EXPECT_EQ(root->attr("h")->line, 9);
  EXPECT_EQ(root->attr("k")->values[0].text, "a/b");
  EXPECT_EQ(root->attr("k")->line, 11);
}

TEST(LibertyParse, BuildersAndLookup) {
  LibertyGroup lib;
  lib.type = "library";
  lib.params = {{"x", true}};
  lib.setSimple("time_unit", "1ns", true);
  lib.setSimple("time_unit", "1ps", true); // replaces
  lib.addComplex("capacitive_load_unit", {{"1.0", false}, {"pf", true}});
  auto &c = lib.addGroup("cell", {{"c1", true}});
  c.setSimple("area", libNumber(1.5, 3));
  EXPECT_EQ(lib.attrs.size(), 2u);
  EXPECT_EQ(lib.attr("time_unit")->values[0].text, "1ps");
  EXPECT_EQ(lib.find("cell", "c1"), &c);
  EXPECT_EQ(lib.find("cell", "c2"), nullptr);
  EXPECT_EQ(lib.groupsOf("cell").size(), 1u);
  EXPECT_EQ(c.attr("area")->values[0].text, "1.500");
}

TEST(LibertyWriter, Numbers) {
  EXPECT_EQ(libNumber(0.01), "0.0100000000");
  EXPECT_EQ(libNumber(-1e-12), "0.0000000000");
  EXPECT_EQ(libNumber(-0.5, 2), "-0.50");
  EXPECT_EQ(libList({0.01, 0.02}, 3), "0.010, 0.020");
  EXPECT_EQ(libList({}), "");
  EXPECT_EQ(libNumber(1e300).size(), 301u + 11u);
}

TEST(LibertyWriter, Format) {
  auto root = parseLibertyString("library(\"l\"){ a : \"x\"; b : 2; "
                                 "c(1, \"p\"); t(\"s\") { index_1(\"1, 2\"); "
                                 "values(\"1, 2\", \"3, 4\"); } }",
                                 "m.lib");
  std::ostringstream os;
  writeLiberty(os, *root);
  EXPECT_EQ(os.str(), "library (\"l\") {\n"
                      "    a : \"x\" ;\n"
                      "    b : 2 ;\n"
                      "    c (1, \"p\");\n"
                      "    t (\"s\") {\n"
                      "        index_1(\"1, 2\");\n"
                      "        values(\"1, 2\", \\\n"
                      "            \"3, 4\");\n"
                      "    }\n"
                      "}\n");
}

TEST(LibertyWriter, RoundTripSmall) {
  const std::string path = casePath("good_small.lib");
  auto first = parseLibertyFile(path);
  std::ostringstream os;
  writeLiberty(os, *first);
  auto second = parseLibertyString(os.str(), "roundtrip.lib");
  expectSameTree(*first, *second);
  // And the writer is a fixed point.
  std::ostringstream os2;
  writeLiberty(os2, *second);
  EXPECT_EQ(os.str(), os2.str());
  // Meaning survives too.
  LibertyLibrary lib = readLiberty(std::move(second), "roundtrip.lib");
  EXPECT_DOUBLE_EQ(lib.cell("ff1")->pin("Q")->timing[0].tables.at("cell_rise").at(1, 2), -0.65);
}

TEST(LibertyWriter, AtomicFile) {
  auto root = parseLibertyFile(casePath("good_small.lib"));
  const std::string out = ::testing::TempDir() + "notch_liberty_out.lib";
  writeLibertyFile(out, *root);
  std::ifstream tmp(out + ".tmp");
  EXPECT_FALSE(tmp.good());
  auto again = parseLibertyFile(out);
  expectSameTree(*root, *again);
  std::remove(out.c_str());
  EXPECT_THROW(writeLibertyFile("/nonexistent_dir/x.lib", *root), LibertyError);
}

// ---------------------------------------------------------------- reader

TEST(LibertyReader, SmallLibrary) {
  LibertyLibrary lib = readLibertyFile(casePath("good_small.lib"));
  EXPECT_EQ(lib.name, "tiny");
  EXPECT_DOUBLE_EQ(lib.units.time, 1e-12);
  EXPECT_DOUBLE_EQ(lib.units.voltage, 1e-3);
  EXPECT_DOUBLE_EQ(lib.units.current, 1e-6);
  EXPECT_DOUBLE_EQ(lib.units.leakage, 1e-12);
  EXPECT_DOUBLE_EQ(lib.units.resistance, 1.0);
  EXPECT_DOUBLE_EQ(lib.units.capacitance, 1e-15);
  EXPECT_DOUBLE_EQ(lib.units.energy(), 1e-15 * 1e-6);
  EXPECT_DOUBLE_EQ(lib.thresholds.slew_lower_rise, 10);
  EXPECT_DOUBLE_EQ(lib.thresholds.slew_upper_fall, 90);
  EXPECT_DOUBLE_EQ(lib.thresholds.slew_derate, 0.5);
  EXPECT_DOUBLE_EQ(lib.nom_temperature, -40);
  const auto &oc = lib.defaultConditions();
  EXPECT_EQ(oc.name, "typ");
  EXPECT_DOUBLE_EQ(oc.temperature, -40);
  EXPECT_DOUBLE_EQ(lib.voltage_map.at("VPWR"), 1800);
  ASSERT_EQ(lib.templates.count("t2"), 1u);
  EXPECT_EQ(lib.templates.at("t2").variables.size(), 2u);
  EXPECT_EQ(lib.templates.at("p1").kind, "power_lut_template");
  const LibertyCell *c = lib.cell("ff1");
  ASSERT_NE(c, nullptr);
  EXPECT_DOUBLE_EQ(c->area, 12.5);
  EXPECT_DOUBLE_EQ(c->cell_leakage_power, 3.25);
  EXPECT_EQ(c->pg_pins, (std::vector<std::string>{"VPWR", "VGND"}));
  ASSERT_NE(c->group, nullptr);
  EXPECT_NE(c->group->find("ff", "IQ"), nullptr);
  const LibertyPin *clk = c->pin("CLK");
  ASSERT_NE(clk, nullptr);
  EXPECT_TRUE(clk->clock);
  EXPECT_DOUBLE_EQ(clk->rise_capacitance, 1.5);
  ASSERT_EQ(clk->internal_power.size(), 1u);
  const auto &ip = clk->internal_power[0];
  EXPECT_EQ(ip.related_pg_pin, "VPWR");
  EXPECT_EQ(ip.when, "!D");
  // Indices from the template when the table has none.
  const LibertyTable &rp = ip.tables.at("rise_power");
  EXPECT_EQ(rp.indices.size(), 1u);
  EXPECT_DOUBLE_EQ(rp.indices[0][1], 2);
  EXPECT_DOUBLE_EQ(rp.at(1), 0.2);
  const LibertyPin *q = c->pin("Q");
  EXPECT_EQ(q->function, "IQ");
  ASSERT_EQ(q->timing.size(), 1u);
  const LibertyTable &cr = q->timing[0].tables.at("cell_rise");
  // index_1 from the table, index_2 from the template.
  EXPECT_EQ(cr.rows(), 2u);
  EXPECT_EQ(cr.cols(), 3u);
  EXPECT_DOUBLE_EQ(cr.indices[0][0], 0.01);
  EXPECT_DOUBLE_EQ(cr.indices[1][2], 3);
  EXPECT_DOUBLE_EQ(cr.at(1, 0), 4.0);
  EXPECT_EQ(cr.line, 74);
  EXPECT_EQ(q->timing[0].timing_type, "rising_edge");
  EXPECT_EQ(q->timing[0].violation_delay_degrade_pct, 0);
}

// ---------------------------------------------------------------- kit file

TEST(LibertyReader, KitTypicalCorner) {
  const std::string path = kitLib();
  auto t0 = std::chrono::steady_clock::now();
  LibertyLibrary lib = readLibertyFile(path);
  auto t1 = std::chrono::steady_clock::now();
  std::cout << "[ liberty  ] parsed " << path << " ("
            << lib.cells.size() << " cells) in "
            << std::chrono::duration<double>(t1 - t0).count() << " s\n";

  EXPECT_EQ(lib.name, "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_DOUBLE_EQ(lib.units.time, 1e-9);
  EXPECT_DOUBLE_EQ(lib.units.capacitance, 1e-12);
  EXPECT_DOUBLE_EQ(lib.units.voltage, 1.0);
  EXPECT_DOUBLE_EQ(lib.units.current, 1e-3);
  EXPECT_DOUBLE_EQ(lib.units.leakage, 1e-9);
  EXPECT_DOUBLE_EQ(lib.units.resistance, 1e3);
  const auto &th = lib.thresholds;
  EXPECT_DOUBLE_EQ(th.input_rise, 50);
  EXPECT_DOUBLE_EQ(th.input_fall, 50);
  EXPECT_DOUBLE_EQ(th.output_rise, 50);
  EXPECT_DOUBLE_EQ(th.output_fall, 50);
  EXPECT_DOUBLE_EQ(th.slew_lower_rise, 20);
  EXPECT_DOUBLE_EQ(th.slew_lower_fall, 20);
  EXPECT_DOUBLE_EQ(th.slew_upper_rise, 80);
  EXPECT_DOUBLE_EQ(th.slew_upper_fall, 80);
  EXPECT_DOUBLE_EQ(th.slew_derate, 1.0);

  EXPECT_EQ(lib.default_operating_conditions, "tt_025C_1v80");
  const OperatingConditions &oc = lib.defaultConditions();
  EXPECT_EQ(oc.name, "tt_025C_1v80");
  EXPECT_DOUBLE_EQ(oc.voltage, 1.8);
  EXPECT_DOUBLE_EQ(oc.temperature, 25);
  EXPECT_DOUBLE_EQ(oc.process, 1);
  EXPECT_DOUBLE_EQ(lib.nom_voltage, 1.8);
  EXPECT_DOUBLE_EQ(lib.voltage_map.at("VPWR"), 1.8);
  EXPECT_DOUBLE_EQ(lib.voltage_map.at("VGND"), 0.0);

  ASSERT_EQ(lib.templates.count("del_1_7_7"), 1u);
  const TableTemplate &del = lib.templates.at("del_1_7_7");
  EXPECT_EQ(del.kind, "lu_table_template");
  EXPECT_EQ(del.variables,
            (std::vector<std::string>{"input_net_transition",
                                      "total_output_net_capacitance"}));
  EXPECT_EQ(del.indices.size(), 2u);

  const LibertyCell *c = lib.cell("sky130_fd_sc_hd__dfxtp_1");
  ASSERT_NE(c, nullptr);
  EXPECT_GT(c->area, 0);
  EXPECT_EQ(c->pg_pins.size(), 4u);
  const LibertyPin *clk = c->pin("CLK");
  ASSERT_NE(clk, nullptr);
  EXPECT_TRUE(clk->clock);
  EXPECT_EQ(clk->direction, "input");

  const LibertyPin *q = c->pin("Q");
  ASSERT_NE(q, nullptr);
  const TimingArc *ck2q = nullptr;
  for (const auto &a : q->timing)
    if (a.timing_type == "rising_edge" && a.related_pin == "CLK")
      ck2q = &a;
  ASSERT_NE(ck2q, nullptr);
  const LibertyTable &cr = ck2q->tables.at("cell_rise");
  EXPECT_EQ(cr.template_name, "del_1_7_7");
  EXPECT_EQ(cr.rows(), 7u);
  EXPECT_EQ(cr.cols(), 7u);
  EXPECT_EQ(cr.values.size(), 49u);
  EXPECT_DOUBLE_EQ(cr.indices[0][0], 0.01);
  EXPECT_DOUBLE_EQ(cr.indices[1][0], 0.0005);
  EXPECT_DOUBLE_EQ(cr.at(0, 0), 0.2692208);
  for (const char *t : {"cell_fall", "rise_transition", "fall_transition"})
    EXPECT_EQ(ck2q->tables.count(t), 1u) << t;
  ASSERT_FALSE(q->internal_power.empty());

  const LibertyPin *d = c->pin("D");
  ASSERT_NE(d, nullptr);
  bool setup = false, hold = false;
  for (const auto &a : d->timing) {
    if (a.timing_type != "setup_rising" && a.timing_type != "hold_rising")
      continue;
    (a.timing_type == "setup_rising" ? setup : hold) = true;
    EXPECT_EQ(a.related_pin, "CLK");
    EXPECT_DOUBLE_EQ(a.violation_delay_degrade_pct, 10);
    for (const char *t : {"rise_constraint", "fall_constraint"}) {
      const LibertyTable &tb = a.tables.at(t);
      EXPECT_EQ(tb.rows(), 3u) << t;
      EXPECT_EQ(tb.cols(), 3u) << t;
      EXPECT_EQ(tb.values.size(), 9u) << t;
    }
  }
  EXPECT_TRUE(setup);
  EXPECT_TRUE(hold);
}

// ---------------------------------------------------------------- pathologies

struct Pathology {
  const char *file;
  int line;
  int id;
};

class LibertyPathology : public ::testing::TestWithParam<Pathology> {};

TEST_P(LibertyPathology, NamesFileAndLine) {
  const Pathology p = GetParam();
  const std::string path = casePath(p.file);
  ASSERT_TRUE(std::ifstream(path).good()) << path;
  expectError([&] { readLibertyFile(path); }, path, p.line, p.id);
}

INSTANTIATE_TEST_SUITE_P(
    Fixtures, LibertyPathology,
    ::testing::Values(Pathology{"unterminated_string.lib", 3, 3},
                      Pathology{"missing_semicolon.lib", 3, 2},
                      Pathology{"missing_brace.lib", 4, 6},
                      Pathology{"unterminated_comment.lib", 3, 4},
                      Pathology{"missing_time_unit.lib", 2, 11},
                      Pathology{"missing_threshold.lib", 2, 11},
                      Pathology{"missing_operating_conditions.lib", 2, 14},
                      Pathology{"unknown_unit.lib", 6, 12},
                      Pathology{"table_size_mismatch.lib", 74, 15},
                      Pathology{"unknown_template.lib", 74, 16},
                      Pathology{"duplicate_variable.lib", 34, 19},
                      Pathology{"template_variable_count.lib", 74, 19},
                      Pathology{"index_not_ascending.lib", 74, 21}),
    [](const ::testing::TestParamInfo<Pathology> &info) {
      std::string n = info.param.file;
      return n.substr(0, n.find('.'));
    });

TEST(LibertyParse, MissingFile) {
  expectError([] { parseLibertyFile("/nonexistent/none.lib"); },
              "/nonexistent/none.lib", 0, 1);
}

TEST(LibertyParse, InlineErrors) {
  expectError([] { parseLibertyString("library(x) {\n a : 1;\n b : c\\d; }\n", "m"); },
              "m", 3, 5);
  expectError([] { parseLibertyString("", "empty"); }, "empty", 1, 2);
  expectError([] { parseLibertyString("library(x) { }\nlibrary(y) { }\n", "two"); },
              "two", 2, 2);
  expectError([] { readLiberty(parseLibertyString("cell(x) { }", "c"), "c"); },
              "c", 1, 10);
}

// ---- lookup as a static timer reads a table --------------------------------

TEST(TableLookup, GridPointsMidpointsAndExtension) {
  LibertyTable t;
  t.indices = {{1, 2, 4}, {10, 20}};
  // v = 3*x1 + 0.5*x2 + 1: bilinear is exact on it, inside and outside.
  for (double a : t.indices[0])
    for (double b : t.indices[1])
      t.values.push_back(3 * a + 0.5 * b + 1);
  EXPECT_DOUBLE_EQ(lookup(t, 2, 20), 3 * 2 + 10 + 1);
  EXPECT_DOUBLE_EQ(lookup(t, 3, 15), 3 * 3 + 7.5 + 1);
  EXPECT_DOUBLE_EQ(lookup(t, 0.5, 25), 3 * 0.5 + 12.5 + 1);
  EXPECT_DOUBLE_EQ(lookup(t, 8, 5), 3 * 8 + 2.5 + 1);
}

TEST(TableLookup, CrossTermIsBilinearNotLinear) {
  LibertyTable t;
  t.indices = {{0, 1}, {0, 1}};
  t.values = {0, 0, 0, 1}; // v = x1 * x2 at the corners
  EXPECT_DOUBLE_EQ(lookup(t, 0.5, 0.5), 0.25);
}

TEST(TableLookup, OneIndexAndBadTables) {
  LibertyTable t;
  t.indices = {{0.01, 0.1}};
  t.values = {1, 2};
  EXPECT_DOUBLE_EQ(lookup(t, 0.055), 1.5);
  LibertyTable single;
  single.indices = {{0.01}};
  single.values = {1};
  EXPECT_THROW(lookup(single, 0.02), std::runtime_error);
  EXPECT_THROW(lookup(LibertyTable(), 0.02), std::runtime_error);
}
