// Event-driven loop around the Verilated pll_ctrl
#pragma once

#include "params.h"

#include <complex>
#include <deque>
#include <limits>
#include <memory>
#include <vector>

namespace pll {

// pll_ctrl outputs as the loop sees them
struct Control {
    bool cnt_en = false;
    bool cnt_clr = false;
    bool pd = true;
    bool ldo_en = false;
    bool kick = true;
    int band = 0;
    bool ta_en = false;
    int ta_gain = 0;
    int icp = 0;
    bool pfd_rst = true;
    bool pre_en = false;
    int pre_sel = 0;
    int ndiv = 16;
    bool div_rst = true;
    bool locked = false;
    bool lol = false;
    bool cal_done = false;
    bool cal_fail = false;
};

// Codes held in place of the logic's
struct Codes {
    int ratio = 16;
    int band = 0;
    int ta_gain = 0;
    int icp = 0;
    bool ta_en = true;
};

// One detector comparison; the error is positive when feedback is late
struct Comparison {
    double ref_s;
    double fb_s;
    double error() const { return fb_s - ref_s; }
};

// One count window of the divider's prescaler
struct Gate {
    double open_s;
    double close_s;
    long count;
    int band;
    bool preset;
    int pre_sel;
};

class Logic;

class Loop {
public:
    explicit Loop(const Params& params);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // Parameters may be edited at any time and act from then on
    Params& params() { return params_; }

    // logic
    void reset(bool asserted);
    void write(int addr, int data);
    int read(int addr);
    Control control() const;
    const char* state() const;

    // Bypasses the logic with fixed codes and starts the loop in lock
    void hold(const Codes& codes);

    // time
    void run(double seconds);
    void run_cycles(int cycles);
    void run_until(double time_s);
    double time() const { return t_; }
    double ref_period() const { return 1.0 / params_.fref_hz; }

    // disturbances
    void kill_ring(bool dead = true) { dead_ = dead; }
    void scale_ring(double factor) { ring_scale_ = factor; }
    void set_gate_delays(double open_s, double close_s);
    void jump_reference(double seconds) { ref_jump_ += seconds; }
    void modulate_reference(double amplitude_s, double freq_hz);
    double reference_deviation(double nominal_s) const;
    double modulation_start() const { return mod_start_; }

    // Sine of peak amplitude_v on vdd: through the regulator and the ring's vreg sensitivity,
    // and through the reference buffer and divider delays. The regulator's phase is taken as 0.
    void set_supply_ripple(double amplitude_v, double freq_hz);
    double supply(double time_s) const;

    // observation
    double phase_error() const;
    const std::vector<Comparison>& comparisons() const { return comparisons_; }
    void clear_comparisons() { comparisons_.clear(); }
    const std::vector<Gate>& gates() const { return gates_; }
    double vctrl() const { return vc_; }
    double c1_voltage() const { return v1_; }
    double ring_hz() const;
    bool ring_running() const { return t_ >= ring_start_; }
    long prescaler_count() const;
    double ring_phase() const { return phi_; }
    long reference_edges() const { return ref_index_; }
    double reference_edge(long index) const;

private:
    struct Drive {
        double current = 0;
        bool preset = false;
        double preset_v = 0;
    };

    Control effective() const;
    Drive drive() const;
    double vctrl_after(double dt) const;
    void network_after(double dt, double& vc, double& v1) const;
    double frequency_at(double vctrl, double time_s) const;
    double phase_after(double dt) const;
    double crossing(double cycles, double limit) const;
    void advance(double dt);
    double next_fixed(double limit) const;
    void handle_due();
    void ref_rise();
    void ref_fall();
    void ring_edge();
    void detector_edge(bool reference);
    void end_pulses();
    void apply(const Control& before);
    void set_gate(bool open);
    void set_counting(bool counting);
    double falling_edge(long index) const;
    double ta_output(double skew) const;
    void update_startup();
    void eval_logic();

    Params params_;
    std::unique_ptr<Logic> logic_;
    bool held_ = false;
    Codes codes_;
    Control ctrl_;

    double t_ = 0;

    // filter
    double vc_ = 0;
    double v1_ = 0;

    // ring and start-up
    double phi_ = 0;
    bool dead_ = false;
    double ring_scale_ = 1;
    double pd_fall_ = inf();
    double ldo_on_ = inf();
    double kick_release_ = inf();
    double ring_start_ = inf();

    // reference
    long ref_index_ = 1;
    long fall_index_ = 0;
    double ref_jump_ = 0;
    double mod_amplitude_ = 0;
    double mod_freq_ = 0;
    double mod_start_ = 0;

    // supply ripple
    double ripple_v_ = 0;
    double ripple_hz_ = 0;
    std::complex<double> ripple_ring_per_v_;

    // divider
    bool div_running_ = false;
    double fb_phi_ = 0;
    std::deque<double> fb_arrivals_;

    // count gate
    bool gate_open_ = false;
    double gate_open_delay_ = 0;
    double gate_close_delay_ = 0;
    double gate_change_at_ = inf();
    bool gate_change_to_ = false;
    bool counting_ = false;
    long prescaler_ = 0;
    double edge_base_ = 0;
    Gate gate_{};

    // detector
    double ref_seen_ = inf();
    double fb_seen_ = inf();
    double up_end_ = inf();
    double dn_end_ = inf();
    bool up_ = false;
    bool dn_ = false;
    double rearm_ = 0;

    std::vector<Comparison> comparisons_;
    std::vector<Gate> gates_;

    static constexpr double inf() { return std::numeric_limits<double>::infinity(); }
};

}
