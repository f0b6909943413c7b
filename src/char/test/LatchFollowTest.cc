// The master-latch row's dynamic check on the kit's dfxtp_1 in ngspice: the
// shipped row follows D while the master is open; the slave's cross-coupled
// pair, closed then, does not, and the check says so in measured volts.
#include "char/Metastability.hh"
#include "char/test/KitPath.hh"

#include <gtest/gtest.h>

#include <filesystem>

using namespace notch;

namespace {
struct Dfxtp1 {
  liberty::LibertyLibrary lib;
  chr::CellContext ctx;
  Dfxtp1() {
    const char *r = std::getenv("PDK_ROOT"), *p = std::getenv("PDK");
    ctx.kit = chr::findKit(r ? r : "/opt/pdk", p ? p : "sky130A");
    lib = liberty::readLibertyFile(ctx.kit.libertyFor("tt_025C_1v80"));
    ctx.shipped = &lib;
    ctx.cell = "sky130_fd_sc_hd__dfxtp_1";
    ctx.shippedCell = lib.cell(ctx.cell);
    ctx.plan = plan::planCell(*ctx.shippedCell, lib.file);
    ctx.corner = "tt_025C_1v80";
    ctx.netlistKind = "plain";
    ctx.dut = chr::readSubckt(ctx.kit.cellNetlist(), ctx.cell);
    ctx.vdd = lib.defaultConditions().voltage;
    ctx.temperature = lib.defaultConditions().temperature;
    ctx.templatesDir = std::string(NOTCH_SOURCE_DIR) + "/templates";
    auto dir = std::filesystem::path(::testing::TempDir()) / "notch_latch_follow";
    ctx.runDir = (dir / "run").string();
    ctx.cacheDir = (dir / "cache").string();
    chr::stageNetlist(ctx);
  }
};
} // namespace

TEST(LatchFollow, MasterFollowsAndTheSlaveDoesNot) {
  Dfxtp1 k;
  spice::RunStats stats;
  chr::LatchNodes master{"a_466_413#", "a_634_159#", 10};
  EXPECT_EQ(chr::latchFollows(k.ctx, master, 12e-12, 0.5e-15, stats), "");
  chr::LatchNodes slave{"a_891_413#", "a_1059_315#", 10};
  std::string why = chr::latchFollows(k.ctx, slave, 12e-12, 0.5e-15, stats);
  EXPECT_NE(why.find("M0 a_891_413# does not follow D while the master is open"),
            std::string::npos)
      << why;
}
