// ============================================================================
// harness.cpp
// Verilated control logic closed around the analog plant
// ============================================================================
#include "harness.hpp"

#include "Vglowtap_ctrl.h"
#include "verilated.h"

namespace model {

namespace {

constexpr double half_ns      = 1.6;        // half a clk312 period
constexpr double ui_ns        = 0.1;
constexpr size_t recent_bits  = 64;         // line bits the offset filter averages

}  // namespace

Harness::Harness(Analog& analog, std::vector<Tap> taps)
    : analog_(analog), taps_(std::move(taps)), context_(new VerilatedContext), logic_(new Vglowtap_ctrl(context_.get()))
{
    logic_->clk      = 0;
    logic_->clk312   = 0;
    logic_->rst_n    = 0;
    logic_->psel     = 0;
    logic_->penable  = 0;
    logic_->pwrite   = 0;
    logic_->paddr    = 0;
    logic_->pwdata   = 0;
    logic_->word     = 0;
    logic_->duty_cmp = 0;
    logic_->ofs_cmp  = 0;
    logic_->cmp_vld  = 0;
    logic_->bias_ok  = 0;
    logic_->eval();
}

Harness::~Harness()
{
    logic_->final();
}

void Harness::power_up(int reset_clocks)
{
    logic_->rst_n = 0;
    clock(reset_clocks);
    logic_->rst_n = 1;
    logic_->eval();
}

// Phase 0 raises clk and clk312 together, phase 2 raises clk312 alone.
void Harness::half_step()
{
    phase_    = (phase_ + 1) % 4;
    time_ns_ += half_ns;
    context_->timeInc(1);
    logic_->clk    = phase_ < 2;
    logic_->clk312 = (phase_ % 2) == 0;
    logic_->eval();

    // Each d32 bit reaches the pads one pipeline delay after its word, one
    // UI after the bit before it, rounded to the nearest model step
    if (phase_ % 2 == 0) {
        uint32_t word = logic_->d32;
        for (int i = 0; i < 32; ++i) {
            int bit = (word >> i) & 1;
            if (capture_)
                capture_->push_back(bit);
            in_pipeline_.emplace_back(time_ns_ + analog_.pipeline_ns + i * ui_ns, bit);
        }
    }
    while (!in_pipeline_.empty() && in_pipeline_.front().first < time_ns_ + 0.5 * half_ns) {
        recent_.push_back(in_pipeline_.front().second);
        in_pipeline_.pop_front();
    }
    while (recent_.size() > recent_bits)
        recent_.pop_front();

    analog_step(half_ns);
    logic_->eval();
}

void Harness::analog_step(double dt_ns)
{
    bool duty_powered   = logic_->sense_en & 1;
    bool offset_powered = logic_->sense_en & 2;
    bool chain          = logic_->sense_sel;
    bool sa_clk         = logic_->sa_clk;
    bool chop           = logic_->chop;

    // StrongARMs decide on what the filters held as sa_clk rose
    SensePath& duty_input = chain ? analog_.chain_path : analog_.duty_path;
    analog_.duty_arm.clock(sa_clk && duty_powered, duty_powered, duty_input);
    analog_.offset_arm.clock(sa_clk && offset_powered, offset_powered, analog_.offset_path);
    if (trace_) {
        double since_us = (time_ns_ - trace_start_ns_) * 1e-3;
        if (chain)
            trace_->observe(since_us, TrimLoop::chain, analog_.duty_arm, chop, logic_->chain_code,
                            analog_.chain.residual_ps(logic_->chain_code));
        else
            trace_->observe(since_us, TrimLoop::duty, analog_.duty_arm, chop, logic_->dcc_code,
                            analog_.duty.even_minus_odd_ps(logic_->dcc_code));
        trace_->observe(since_us, TrimLoop::offset, analog_.offset_arm, chop, logic_->ofs_code,
                        analog_.offset.offset_mv(logic_->ofs_code));
    }

    // The offset filter sees the pads, so the data's own mean adds to the offset
    double ones = 0.0;
    for (int bit : recent_)
        ones += bit;
    double level = recent_.empty() ? -1.0 : 2.0 * ones / recent_.size() - 1.0;
    double data_mv = 0.5 * level * analog_.data_swing_mv * net_current_ma() / analog_.data_current_ma;

    analog_.duty_path.advance(analog_.duty.residual_ps(logic_->dcc_code), chop, dt_ns);
    analog_.chain_path.advance(analog_.chain.residual_ps(logic_->chain_code), chop, dt_ns);
    analog_.offset_path.advance(analog_.offset.residual_mv(logic_->ofs_code) + data_mv, chop, dt_ns);

    logic_->duty_cmp = analog_.duty_arm.decision();
    logic_->ofs_cmp  = analog_.offset_arm.decision();
    logic_->cmp_vld  = offset_powered ? analog_.offset_arm.valid() : analog_.duty_arm.valid();
    logic_->bias_ok  = analog_.bias.ok(time_us());
}

void Harness::clock(int count)
{
    for (int i = 0; i < 4 * count; ++i)
        half_step();
}

void Harness::set_word(uint64_t word)
{
    logic_->word = word;
}

void Harness::write(uint8_t address, uint32_t data)
{
    logic_->psel    = 1;
    logic_->pwrite  = 1;
    logic_->penable = 0;
    logic_->paddr   = address;
    logic_->pwdata  = data;
    clock();
    logic_->penable = 1;
    clock();
    logic_->psel    = 0;
    logic_->penable = 0;
    logic_->pwrite  = 0;
    logic_->eval();
}

uint32_t Harness::read(uint8_t address)
{
    logic_->psel    = 1;
    logic_->pwrite  = 0;
    logic_->penable = 0;
    logic_->paddr   = address;
    clock();
    logic_->penable = 1;
    logic_->eval();
    uint32_t data = logic_->prdata;
    clock();
    logic_->psel    = 0;
    logic_->penable = 0;
    logic_->eval();
    return data;
}

Status Harness::status()
{
    uint32_t word = read(status_register);
    Status   result;
    result.state         = word & 0xf;
    result.ready         = (word >> 4) & 1;
    result.error_code    = (word >> 8) & 0xf;
    result.preset_error  = (word >> 12) & 1;
    result.duty_at_limit  = (word >> 13) & 1;
    result.chain_at_limit = (word >> 14) & 1;
    result.ofs_at_limit   = (word >> 15) & 1;
    return result;
}

double Harness::net_current_ma() const
{
    double sum = 0.0;
    for (int k = 0; k < tap_count; ++k)
        sum += (((logic_->tap_sign >> k) & 1) ? -1.0 : 1.0) * taps_[k].full_scale_ma *
               ((logic_->tap_mag >> (5 * k)) & 0x1f) / tap_levels;
    return sum;
}

bool Harness::ready() const { return logic_->ready; }
int Harness::error_code() const { return logic_->error_code; }
int Harness::dcc_code() const { return logic_->dcc_code; }
int Harness::chain_code() const { return logic_->chain_code; }
int Harness::ofs_code() const { return logic_->ofs_code; }
uint32_t Harness::tap_sign() const { return logic_->tap_sign; }
uint32_t Harness::tap_mag() const { return logic_->tap_mag; }
int Harness::sense_en() const { return logic_->sense_en; }
bool Harness::sense_sel() const { return logic_->sense_sel; }
bool Harness::sa_clk() const { return logic_->sa_clk; }

}  // namespace model
