// ============================================================================
// bringup.hpp
// Verilated control logic through bring-up against its plants
// ============================================================================
#pragma once

#include "plant.hpp"

namespace trim {

struct BringupResult {
    int    dcc_code       = 0;
    int    chain_code     = 0;
    int    ofs_code       = 0;
    int    error_code     = 0;
    bool   ready          = false;
    bool   duty_at_limit  = false;    // STATUS bit 13 at the end of the run
    bool   chain_at_limit = false;    // STATUS bit 14
    bool   ofs_at_limit   = false;    // STATUS bit 15
    long   clocks         = 0;        // clk periods from the release of rst_n
    long   decisions      = 0;        // StrongARM evaluations of the three loops
};

constexpr int    duty_top_code   = 127;
constexpr int    chain_top_code  = 31;
constexpr int    offset_top_code = 63;
constexpr double clk_ns          = 6.4;

// Runs glowtap_ctrl from reset until ready, an error or max_clocks, with
// the chain delay loop against an ideal plant. The StrongARM resolves as
// soon as sa_clk rises and holds cmp_vld while it is high; bias_ok is high
// from the start.
BringupResult run_bringup(const Plant& duty, const Plant& offset, long max_clocks = 4000);

}  // namespace trim
