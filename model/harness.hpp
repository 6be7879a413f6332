// ============================================================================
// harness.hpp
// Verilated control logic closed around the analog plant
// ============================================================================
#pragma once

#include <cstdint>
#include <deque>
#include <memory>
#include <utility>
#include <vector>

#include "plant.hpp"
#include "tap_table.hpp"

class Vglowtap_ctrl;
class VerilatedContext;

namespace model {

// Everything the logic sees of the analog side
struct Analog {
    DutyPlant   duty;
    ChainPlant  chain;
    OffsetPlant offset;
    SensePath   duty_path;
    SensePath   chain_path;             // chain detector into the duty sense path
    SensePath   offset_path;
    BiasMonitor bias;

    // Pad swing from all zeros to all ones at a net tap current; the offset
    // path sees the data's mean level through its filter.
    double data_swing_mv   = 0.0;
    double data_current_ma = 1.0;

    // d32 to the pads through the serialiser, tree, chain and driver
    double pipeline_ns = 0.0;

    StrongArm duty_arm;                 // decides for the duty and chain delay loops
    StrongArm offset_arm;
};

// Register byte addresses
enum Register : uint8_t {
    ctrl_register    = 0x00,
    status_register  = 0x04,
    dcc_register     = 0x08,
    ofs_register     = 0x0c,
    preset0_register = 0x10,
    preset1_register = 0x30,
    chain_register   = 0x48,
};

struct Status {
    int  state        = 0;
    bool ready        = false;
    int  error_code   = 0;
    bool preset_error = false;
    bool duty_at_limit  = false;
    bool chain_at_limit = false;
    bool ofs_at_limit   = false;
};

class Harness {
public:
    Harness(Analog& analog, std::vector<Tap> taps);
    ~Harness();

    // rst_n low from power-up for the given clk periods
    void power_up(int reset_clocks);

    // Whole clk periods (6.4 ns), ending with clk low
    void clock(int count = 1);

    // Mission word, sent in READY with CTRL.pattern 0
    void set_word(uint64_t word);

    void     write(uint8_t address, uint32_t data);
    uint32_t read(uint8_t address);
    Status   status();

    // Line bits of every d32 word from now on, bit 0 first
    void start_capture(std::vector<int>* bits) { capture_ = bits; }
    void stop_capture() { capture_ = nullptr; }

    // Trim decisions from now on, timed from this call
    void start_trace(TrimTrace* trace) { trace_ = trace; trace_start_ns_ = time_ns_; }
    void stop_trace() { trace_ = nullptr; }

    double   time_us() const { return time_ns_ * 1e-3; }
    bool     ready() const;
    int      error_code() const;
    int      dcc_code() const;
    int      chain_code() const;
    int      ofs_code() const;
    uint32_t tap_sign() const;
    uint32_t tap_mag() const;
    int      sense_en() const;          // bit 0 duty sense path, bit 1 offset sense path
    bool     sense_sel() const;
    bool     sa_clk() const;

    // Tap currents of the loaded preset, each with its sign (mA)
    double net_current_ma() const;

    static constexpr double clk_ns = 6.4;

private:
    void half_step();
    void analog_step(double dt_ns);

    Analog&                            analog_;
    std::vector<Tap>                   taps_;
    std::unique_ptr<VerilatedContext>  context_;
    std::unique_ptr<Vglowtap_ctrl>     logic_;
    int                                phase_          = 3;
    double                             time_ns_        = 0.0;
    std::vector<int>*                  capture_        = nullptr;
    TrimTrace*                         trace_          = nullptr;
    double                             trace_start_ns_ = 0.0;
    std::deque<std::pair<double, int>> in_pipeline_;
    std::deque<int>                    recent_;
};

}  // namespace model
