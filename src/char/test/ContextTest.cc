// A failed step is printed at once, naming cell, corner, kind, step and cause.
#include "char/Context.hh"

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
