// ============================================================================
// bringup.cpp
// Verilated control logic through bring-up against its plants
// ============================================================================
#include "bringup.hpp"

#include <memory>

#include "Vglowtap_ctrl.h"
#include "verilated.h"

namespace trim {

namespace {

constexpr int     reset_clocks    = 8;
constexpr uint8_t status_register = 0x04;

// clk and clk312 rise together on phase 0; clk312 rises alone on phase 2
class Logic {
public:
    Logic() : context_(new VerilatedContext), top_(new Vglowtap_ctrl(context_.get()))
    {
        top_->clk      = 0;
        top_->clk312   = 0;
        top_->rst_n    = 0;
        top_->psel     = 0;
        top_->penable  = 0;
        top_->pwrite   = 0;
        top_->paddr    = 0;
        top_->pwdata   = 0;
        top_->word     = 0;
        top_->duty_cmp = 0;
        top_->ofs_cmp  = 0;
        top_->cmp_vld  = 0;
        top_->bias_ok  = 1;
        top_->eval();
    }

    ~Logic() { top_->final(); }

    Vglowtap_ctrl& top() { return *top_; }

    void half_step()
    {
        phase_ = (phase_ + 1) % 4;
        context_->timeInc(1);
        top_->clk    = phase_ < 2;
        top_->clk312 = phase_ % 2 == 0;
        top_->eval();
    }

    bool rising_clk() const { return phase_ == 0; }

    // APB read, one clk for the setup phase and one for the access phase
    uint32_t read(uint8_t address)
    {
        top_->psel    = 1;
        top_->pwrite  = 0;
        top_->penable = 0;
        top_->paddr   = address;
        clock();
        top_->penable = 1;
        top_->eval();
        uint32_t data = top_->prdata;
        clock();
        top_->psel    = 0;
        top_->penable = 0;
        top_->eval();
        return data;
    }

private:
    void clock()
    {
        for (int i = 0; i < 4; ++i)
            half_step();
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vglowtap_ctrl>    top_;
    int                               phase_ = 3;
};

}  // namespace

BringupResult run_bringup(const Plant& duty, const Plant& offset, long max_clocks)
{
    const Plant    chain = ideal_plant(chain_top_code);
    Logic          logic;
    Vglowtap_ctrl& top = logic.top();
    BringupResult  result;

    // reset
    for (int i = 0; i < 4 * reset_clocks; ++i)
        logic.half_step();
    top.rst_n = 1;
    top.eval();

    // StrongARM with SR latch: decides on the rising sa_clk, holds the
    // decision through precharge, shows cmp_vld only while sa_clk is high
    bool last_sa_clk = false;
    while (result.clocks < max_clocks) {
        logic.half_step();
        if (logic.rising_clk())
            ++result.clocks;

        bool sa_clk = top.sa_clk;
        // sense_en bit 0 powers the duty sense path, which sense_sel turns
        // to the chain detector, and bit 1 the offset sense path
        if (sa_clk && !last_sa_clk && top.sense_en) {
            if (top.sense_en & 2)
                top.ofs_cmp = offset.decision(top.ofs_code, top.chop);
            else if (top.sense_sel)
                top.duty_cmp = chain.decision(top.chain_code, top.chop);
            else
                top.duty_cmp = duty.decision(top.dcc_code, top.chop);
            ++result.decisions;
        }
        top.cmp_vld = sa_clk && top.sense_en;
        last_sa_clk = sa_clk;
        top.eval();

        if (top.ready || top.error_code != 0)
            break;
    }

    result.dcc_code   = top.dcc_code;
    result.chain_code = top.chain_code;
    result.ofs_code   = top.ofs_code;
    result.error_code = top.error_code;
    result.ready      = top.ready;

    uint32_t status      = logic.read(status_register);
    result.duty_at_limit  = (status >> 13) & 1;
    result.chain_at_limit = (status >> 14) & 1;
    result.ofs_at_limit   = (status >> 15) & 1;
    return result;
}

}  // namespace trim
