// Table axes are bound to their template's variables, not to their
// position: transposed_template.lib lists total_output_net_capacitance
// before input_net_transition and holds normal_template.lib's cell_rise
// transposed; both must read alike by name.
#include "liberty/LibertyReader.hh"
#include "liberty/TableLookup.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>

using namespace notch::liberty;

namespace {

const char *const kSlew = "input_net_transition";
const char *const kLoad = "total_output_net_capacitance";

std::string casePath(const std::string &name) {
  return std::string(NOTCH_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

// The clock-to-Q cell_rise of ff1 in a fixture.
LibertyTable cellRise(const std::string &file) {
  LibertyLibrary lib = readLibertyFile(casePath(file));
  return lib.cell("ff1")->pin("Q")->timing.at(0).tables.at("cell_rise");
}

// Runs `f`, expects LibertyError `id` naming `file` and `line` in what().
void expectError(const std::function<void()> &f, int id,
                 const std::string &file, int line) {
  try {
    f();
    ADD_FAILURE() << "no LIB-" << id;
  } catch (const LibertyError &e) {
    EXPECT_EQ(e.id(), id) << e.what();
    EXPECT_EQ(e.file(), file) << e.what();
    EXPECT_EQ(e.line(), line) << e.what();
    const std::string prefix = "LIB-" + std::to_string(id) + " " + file +
                               " line " + std::to_string(line) + ": ";
    EXPECT_EQ(std::string(e.what()).rfind(prefix, 0), 0u) << e.what();
  }
}

// The first group of `type` anywhere under g, for editing a parsed tree.
LibertyGroup *findGroup(LibertyGroup &g, const std::string &type) {
  for (auto &child : g.groups) {
    if (child->type == type)
      return child.get();
    if (LibertyGroup *found = findGroup(*child, type))
      return found;
  }
  return nullptr;
}

// normal_template.lib's cell_rise, by hand: rows are slews 10, 100, 500 ps,
// columns loads 1, 10, 50 fF.
//   s=10:  200 250 480
//   s=100: 230 290 530
//   s=500: 310 400 700
struct Point {
  double slew, load, expect;
};
const Point kPoints[] = {
    // Last interval on both axes: fs = 100/400, fc = 30/40.
    // s=100: 290 + .75*240 = 470; s=500: 400 + .75*300 = 625;
    // 470 + .25*155 = 508.75.
    {200, 40, 508.75},
    // First intervals: fs = fc = 1/3. s=10: 200 + 50/3; s=100: 250;
    // 650/3 + (250 - 650/3)/3 = 2050/9.
    {40, 4, 2050.0 / 9},
    // First slew interval, last load interval: fs = .5, fc = .25.
    // s=10: 250 + .25*230 = 307.5; s=100: 290 + .25*240 = 350;
    // 307.5 + .5*42.5 = 328.75.
    {55, 20, 328.75},
    // Beyond both ends, end segments extended: fs = fc = 1.5.
    // s=100: 290 + 1.5*240 = 650; s=500: 400 + 1.5*300 = 850;
    // 650 + 1.5*200 = 950.
    {700, 70, 950},
};

} // namespace

TEST(TableAxes, ReaderBindsTemplateVariables) {
  const LibertyTable n = cellRise("normal_template.lib");
  const LibertyTable t = cellRise("transposed_template.lib");
  // Both tables give their own index_1 and index_2: the template's
  // variables stay.
  EXPECT_EQ(n.variables, (std::vector<std::string>{kSlew, kLoad}));
  EXPECT_EQ(t.variables, (std::vector<std::string>{kLoad, kSlew}));
  EXPECT_EQ(t.file, casePath("transposed_template.lib"));
  EXPECT_EQ(t.line, 74);
  EXPECT_EQ(axisPosition(n, kSlew), 0u);
  EXPECT_EQ(axisPosition(t, kSlew), 1u);
  EXPECT_EQ(axis(n, kSlew), axis(t, kSlew));
  EXPECT_EQ(axis(n, kLoad), axis(t, kLoad));
  EXPECT_EQ(axis(t, kSlew), (std::vector<double>{10, 100, 500}));
  EXPECT_TRUE(hasAxis(t, kLoad));
  EXPECT_FALSE(hasAxis(t, "related_pin_transition"));
  // A table with one own index and one from its template, and a power
  // table with none of its own.
  LibertyLibrary small = readLibertyFile(casePath("good_small.lib"));
  const LibertyCell *c = small.cell("ff1");
  EXPECT_EQ(c->pin("Q")->timing[0].tables.at("cell_rise").variables,
            (std::vector<std::string>{kSlew, kLoad}));
  EXPECT_EQ(c->pin("CLK")->internal_power[0].tables.at("rise_power").variables,
            (std::vector<std::string>{"input_transition_time"}));
}

TEST(TableAxes, ScalarTableHasNoVariables) {
  auto root = parseLibertyFile(casePath("good_small.lib"));
  LibertyGroup *timing = findGroup(*root, "timing");
  ASSERT_NE(timing, nullptr);
  timing->addGroup("rise_transition", {{"scalar", true}})
      .addComplex("values", {{"0.5", true}});
  LibertyLibrary lib = readLiberty(std::move(root), "mem.lib");
  const LibertyTable &s =
      lib.cell("ff1")->pin("Q")->timing[0].tables.at("rise_transition");
  EXPECT_TRUE(s.variables.empty());
  EXPECT_TRUE(s.indices.empty());
  expectError([&] { axis(s, kSlew); }, 42, "mem.lib", 0);
}

TEST(TableAxes, NamedLookupAgreesAcrossOrders) {
  const LibertyTable n = cellRise("normal_template.lib");
  const LibertyTable t = cellRise("transposed_template.lib");
  for (const Point &p : kPoints) {
    const std::map<std::string, double> at = {{kSlew, p.slew}, {kLoad, p.load}};
    EXPECT_NEAR(lookup(n, at), p.expect, 1e-9) << p.slew << " " << p.load;
    EXPECT_NEAR(lookup(t, at), p.expect, 1e-9) << p.slew << " " << p.load;
    // The normal order's positional reading is the named one.
    EXPECT_NEAR(lookup(n, p.slew, p.load), p.expect, 1e-9);
  }
  // Grid points read exactly, whichever order.
  for (double s : axis(n, kSlew))
    for (double c : axis(n, kLoad))
      EXPECT_EQ(lookup(n, {{kSlew, s}, {kLoad, c}}),
                lookup(t, {{kLoad, c}, {kSlew, s}}));
}

TEST(TableAxes, PositionalReadingOfTransposedTableDisagrees) {
  const LibertyTable t = cellRise("transposed_template.lib");
  // index_1 read as the slew: 200 lands on the load axis, 40 on the slew
  // axis; positionally 250 + 40/3 + 4.75 * (480 + 50/3 - 250 - 40/3).
  const Point &p = kPoints[0];
  const double positional = lookup(t, p.slew, p.load);
  EXPECT_NEAR(positional, 250 + 40.0 / 3 + 4.75 * (230 + 10.0 / 3), 1e-9);
  EXPECT_GT(std::abs(positional - p.expect), 100);
}

TEST(TableAxes, TransposedToRelaysValues) {
  const LibertyTable n = cellRise("normal_template.lib");
  const LibertyTable t = cellRise("transposed_template.lib");
  // The table's own order is an identical copy: a writer's output for the
  // normal order does not change.
  const LibertyTable same = transposedTo(n, n.variables);
  EXPECT_EQ(same.variables, n.variables);
  EXPECT_EQ(same.indices, n.indices);
  EXPECT_EQ(same.values, n.values);
  EXPECT_EQ(same.template_name, n.template_name);
  // Each fixture re-laid in the other's order is the other, exactly.
  const LibertyTable back = transposedTo(t, n.variables);
  EXPECT_EQ(back.indices, n.indices);
  EXPECT_EQ(back.values, n.values);
  LibertyLibrary tl = readLibertyFile(casePath("transposed_template.lib"));
  const LibertyTable there = transposedToTemplate(n, tl.templates.at("del"));
  EXPECT_EQ(there.template_name, "del");
  EXPECT_EQ(there.variables, t.variables);
  EXPECT_EQ(there.indices, t.indices);
  EXPECT_EQ(there.values, t.values);
}

TEST(TableAxes, TransposedToAnyDimension) {
  LibertyTable x;
  x.variables = {"a", "b", "c"};
  x.indices = {{1, 2}, {1, 2, 3}, {1, 2, 3, 4}};
  for (int i = 0; i < 24; i++)
    x.values.push_back(i); // value = 12*ia + 4*ib + ic
  const LibertyTable y = transposedTo(x, {"c", "a", "b"});
  EXPECT_EQ(y.indices[0].size(), 4u);
  // y[ic][ia][ib] = x[ia][ib][ic]: ic=3, ia=1, ib=2 -> 12 + 8 + 3.
  EXPECT_EQ(y.values[3 * 6 + 1 * 3 + 2], 23);
  const LibertyTable z = transposedTo(y, x.variables);
  EXPECT_EQ(z.values, x.values);
  EXPECT_EQ(z.indices, x.indices);
}

TEST(TableAxes, ErrorsNameFileAndLine) {
  const std::string file = casePath("transposed_template.lib");
  const LibertyTable t = cellRise("transposed_template.lib");
  expectError([&] { axis(t, "related_pin_transition"); }, 42, file, 74);
  expectError([&] { lookup(t, {{kSlew, 1}, {"constrained_pin_transition", 2}}); },
              42, file, 74);
  expectError([&] { lookup(t, {{kSlew, 1}}); }, 43, file, 74);
  expectError([&] { transposedTo(t, {kSlew}); }, 44, file, 74);
  expectError([&] { transposedTo(t, {kSlew, kSlew}); }, 44, file, 74);
  expectError([&] { transposedTo(t, {kSlew, "related_pin_transition"}); }, 44,
              file, 74);
  LibertyTable unnamed = t;
  unnamed.variables.clear();
  expectError([&] { lookup(unnamed, {{kSlew, 1}}); }, 45, file, 74);
  LibertyTable short_values = t;
  short_values.values.pop_back();
  expectError([&] { transposedTo(short_values, {kSlew, kLoad}); }, 45, file, 74);
}
