// =============================================================================
// loop_sim.hpp    Event-driven loop around the Verilated logic
// =============================================================================

#pragma once

#include "characterisation.hpp"

#include <iosfwd>
#include <memory>

namespace bobriq {

struct Plant {
    double ring_scale = 1.0;    // every band's frequency times this
    double kvco_scale = 1.0;    // slope about mid window times this, same mid frequency
    bool   ring_stuck = false;  // ring ignores vctrl and runs at stuck_hz
    double stuck_hz   = 0.0;
};

// Register addresses of the logic
enum Register { reg_ratio = 0, reg_band = 1, reg_trim = 2, reg_status = 3 };

// The sequencer's stored line, read from inside the logic
struct LogicCounts {
    long low;          // 128-cycle count at 0.25 vdd
    long sum;          // low + high, or twice the middle of a moved band
    long difference;   // high - low, or the moved band's scaled difference
    bool counted;      // the three belong to the band in use
};

// Rising clk_ref edges fall at (k + 1/2) reference periods from construction,
// so run() always stops half a period before the next rising edge. The logic
// is reset on construction and released at time zero.
class LoopSim {
public:
    explicit LoopSim(const Characterisation& c, const Plant& p = {});
    ~LoopSim();
    LoopSim(const LoopSim&) = delete;
    LoopSim& operator=(const LoopSim&) = delete;

    void   set_plant(const Plant& p);
    void   hold_reset(int ref_cycles);
    void   write(int addr, int data);
    int    read(int addr);
    void   run(long ref_cycles);
    double time_s() const;
    double vctrl_v() const;
    double last_phase_error_s() const;
    int    band() const;
    int    trim() const;
    int    ratio() const;
    bool   lock() const;
    bool   calibrating() const;
    bool   failed() const;
    bool   refused() const;
    long   restarts_seen() const;
    void   trace(std::ostream* out, double origin_s = 0.0);    // times less origin_s

    // ---- extra views for the model's own figures -----------------------------
    void   shift_reference(double seconds);    // later REF edges from now on, under a quarter period
    void   set_vctrl(double volts);            // every filter node, as a start state
    bool   preset_en() const;
    int    preset_code() const;        // 64ths of vdd, 0 with the preset open
    LogicCounts logic_counts() const;
    bool   cp_en() const;
    double pump_node_v() const;
    long   ref_cycles() const;

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};

}  // namespace bobriq
