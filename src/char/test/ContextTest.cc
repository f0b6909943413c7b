// A failed step is printed at once, naming cell, corner, kind, step and
// cause; the DUT's ports go on the bench's nets by the cell plan's roles.
#include "char/Context.hh"
#include "char/test/KitPath.hh"

#include <gtest/gtest.h>

using namespace notch;

TEST(Context, FailureNamesCellCornerKindStepAndCause) {
  chr::CellContext ctx;
  ctx.cell = "sky130_fd_sc_hd__dfxtp_1";
  ctx.corner = "tt_025C_1v80";
  ctx.netlistKind = "extracted";
  testing::internal::CaptureStderr();
  std::string line = ctx.failure("meta", "META-9 D fall: no log-linear window in the sweep");
  std::string printed = testing::internal::GetCapturedStderr();
  EXPECT_EQ(line, "sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80 extracted meta: META-9 D fall: no "
                  "log-linear window in the sweep");
  EXPECT_EQ(printed, "notch: error: " + line + "\n");
}

namespace {
// A context on a kit cell as the plan reads it, with the kit's own netlist.
struct KitContext {
  liberty::LibertyLibrary lib;
  chr::CellContext ctx;
  explicit KitContext(const std::string &cell) {
    const std::string file =
        test::kitPath("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    lib = liberty::readLibertyFile(file);
    ctx.shipped = &lib;
    ctx.cell = "sky130_fd_sc_hd__" + cell;
    ctx.shippedCell = lib.cell(ctx.cell);
    ctx.plan = plan::planCell(*ctx.shippedCell, file);
    ctx.dut = chr::readSubckt(test::kitPath("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
                              ctx.cell);
    ctx.vdd = 1.8;
    ctx.corner = "tt_025C_1v80";
    ctx.netlistKind = "plain";
    ctx.runDir = "RUN";
  }
};
} // namespace

// The ports go on the bench's nets by the plan's roles, in the subckt's
// order; nothing is tied on a plain D flop.
TEST(Context, PortsByRole) {
  KitContext k("dfxtp_4");
  auto f = k.ctx.baseFill();
  EXPECT_EQ(f.at("PORTS"), "clk d vgnd vnb vpb vpwr q"); // CLK D VGND VNB VPB VPWR Q
  EXPECT_EQ(f.at("TIEOFFS"), "");
}

// Asynchronous controls are tied inactive at the plan's level, the other
// output is loaded with the lightest clock-to-Q load, on nets of their own.
TEST(Context, TiesAndLoadsFromThePlan) {
  KitContext k("dfbbp_1");
  auto f = k.ctx.baseFill();
  EXPECT_NE(f.at("TIEOFFS").find("VTIE_reset_b reset_b 0 1.8"), std::string::npos)
      << f.at("TIEOFFS");
  EXPECT_NE(f.at("TIEOFFS").find("VTIE_set_b set_b 0 1.8"), std::string::npos);
  EXPECT_NE(f.at("TIEOFFS").find("CLOAD_q_n q_n 0 "), std::string::npos);
  EXPECT_NE(f.at("PORTS").find("reset_b"), std::string::npos);
  EXPECT_EQ(k.ctx.pinNet("CLK"), "clk");
  EXPECT_EQ(k.ctx.pinNet("Q_N"), "q_n");
  // A scan flop's side inputs are held where next_state passes D.
  KitContext s("sdfxtp_1");
  auto g = s.ctx.baseFill();
  EXPECT_NE(g.at("TIEOFFS").find("VTIE_sce sce 0 0"), std::string::npos) << g.at("TIEOFFS");
  EXPECT_NE(g.at("TIEOFFS").find("VTIE_scd scd 0 0"), std::string::npos);
}
