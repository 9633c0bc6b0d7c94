// Event-driven loop around the Verilated pll_ctrl
#include "loop.h"

#include "Vpll_ctrl.h"
#include "Vpll_ctrl___024root.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>

namespace pll {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double same_time = 1e-18;
constexpr double quadrature_step = 1e-9;
constexpr double preset_tolerance_v = 1e-3;

}

class Logic {
public:
    Logic() : top(&context) {
        top.ref_clk = 0;
        top.rst_n = 0;
        top.addr = 0;
        top.wdata = 0;
        top.wr = 0;
        top.cnt_ck = 1;
        top.cnt_lsb = 0;
        top.eval();
    }

    ~Logic() { top.final(); }

    Control outputs() const {
        Control c;
        c.cnt_en = top.cnt_en;
        c.cnt_clr = top.cnt_clr;
        c.pd = top.pd;
        c.ldo_en = top.ldo_en;
        c.kick = top.kick;
        c.band = top.band;
        c.ta_en = top.ta_en;
        c.ta_gain = top.ta_gain;
        c.icp = top.icp;
        c.pfd_rst = top.pfd_rst;
        c.pre_en = top.pre_en;
        c.pre_sel = top.pre_sel;
        c.ndiv = top.ndiv;
        c.div_rst = top.div_rst;
        c.locked = top.locked;
        c.lol = top.lol;
        c.cal_done = top.cal_done;
        c.cal_fail = top.cal_fail;
        return c;
    }

    VerilatedContext context;
    Vpll_ctrl top;
};

Loop::Loop(const Params& params) : params_(params), logic_(std::make_unique<Logic>()) {
    ctrl_ = logic_->outputs();
    update_startup();
}

Loop::~Loop() = default;

// logic

void Loop::reset(bool asserted) {
    logic_->top.rst_n = !asserted;
    eval_logic();
}

void Loop::write(int addr, int data) {
    logic_->top.addr = addr;
    logic_->top.wdata = data;
    logic_->top.wr = 1;
    eval_logic();
    run_until(reference_edge(ref_index_));
    logic_->top.wr = 0;
    eval_logic();
}

int Loop::read(int addr) {
    logic_->top.addr = addr;
    eval_logic();
    run_until(reference_edge(ref_index_));
    return logic_->top.rdata;
}

Control Loop::control() const { return effective(); }

// The sequencer's state is internal to pll_ctrl, so it is read through Verilator's root under
// its flattened name, which follows the RTL's signal name and the order of state_t.
const char* Loop::state() const {
    static const char* const names[] = {"OFF",     "POWERUP", "BAND",  "KVCO",
                                        "TRIM",    "RELEASE", "TRACK", "FAIL"};
    if (held_)
        return "HELD";
    return names[logic_->top.rootp->pll_ctrl__DOT__state & 7];
}

Control Loop::effective() const {
    if (!held_)
        return ctrl_;
    Control c = ctrl_;
    c.cnt_en = false;
    c.cnt_clr = false;
    c.pd = false;
    c.ldo_en = true;
    c.kick = false;
    c.band = codes_.band;
    c.ta_en = codes_.ta_en;
    c.ta_gain = codes_.ta_gain;
    c.icp = codes_.icp;
    c.pfd_rst = false;
    c.pre_en = false;
    c.ndiv = codes_.ratio;
    c.div_rst = false;
    return c;
}

void Loop::eval_logic() {
    if (held_)
        return;
    Control before = effective();
    long count = prescaler_count();
    logic_->top.cnt_lsb = count & 7;
    logic_->top.cnt_ck = (count & 7) < 4;
    logic_->top.eval();
    ctrl_ = logic_->outputs();
    apply(before);
}

void Loop::hold(const Codes& codes) {
    held_ = true;
    codes_ = codes;
    logic_->top.rst_n = 0;
    logic_->top.eval();
    ctrl_ = logic_->outputs();

    // vctrl where the band runs at N times the reference
    double target = codes.ratio * params_.fref_hz;
    double low = params_.tune_v.front() - 1.0;
    double high = params_.tune_v.back() + 1.0;
    if (params_.ring_hz(codes.band, low) > target || params_.ring_hz(codes.band, high) < target)
        throw std::runtime_error("band " + std::to_string(codes.band) + " cannot reach " +
                                 std::to_string(target * 1e-6) + " MHz");
    for (int i = 0; i < 200; ++i) {
        double middle = 0.5 * (low + high);
        (params_.ring_hz(codes.band, middle) < target ? low : high) = middle;
    }
    vc_ = v1_ = 0.5 * (low + high);

    // ring phase placed so the next feedback edge meets a reference edge
    ring_start_ = t_;
    set_counting(false);
    gate_open_ = false;
    gate_change_at_ = inf();
    long edge = ref_index_;
    double lead = reference_edge(edge) + params_.ta_offset_s - params_.div_delay_s - t_;
    while (lead <= 0)
        lead = reference_edge(++edge) + params_.ta_offset_s - params_.div_delay_s - t_;
    div_running_ = true;
    fb_phi_ = std::ceil(lead * target) + codes.ratio;
    phi_ = fb_phi_ - lead * target;
    fb_arrivals_.clear();

    ref_seen_ = fb_seen_ = inf();
    up_end_ = dn_end_ = inf();
    up_ = dn_ = false;
    rearm_ = t_;
}

// control changes

void Loop::apply(const Control& before) {
    Control after = effective();

    if (after.pd != before.pd || after.ldo_en != before.ldo_en || after.kick != before.kick) {
        if (after.pd != before.pd)
            pd_fall_ = after.pd ? inf() : t_;
        if (after.ldo_en != before.ldo_en)
            ldo_on_ = after.ldo_en ? t_ : inf();
        if (after.kick != before.kick)
            kick_release_ = after.kick ? inf() : t_;
        update_startup();
    }

    if (after.cnt_clr && !before.cnt_clr) {
        set_counting(false);
        prescaler_ = 0;
    }
    if (after.cnt_en != before.cnt_en) {
        double delay = after.cnt_en ? gate_open_delay_ : gate_close_delay_;
        if (delay > 0) {
            gate_change_at_ = t_ + delay;
            gate_change_to_ = after.cnt_en;
        } else {
            set_gate(after.cnt_en);
        }
    }
    set_counting(gate_open_ && !after.cnt_clr);

    if (after.div_rst && !before.div_rst) {
        div_running_ = false;
        fb_arrivals_.clear();
    }
    if (!after.div_rst && before.div_rst) {
        div_running_ = true;
        fb_phi_ = std::floor(phi_) + after.ndiv + params_.div_release_cycles;
    }

    if (after.pfd_rst) {
        ref_seen_ = fb_seen_ = inf();
        up_end_ = dn_end_ = inf();
        up_ = dn_ = false;
    } else if (before.pfd_rst) {
        rearm_ = t_;
    }
}

void Loop::update_startup() {
    // bias and regulator times are taken from pd falling, with ldo_en rising
    double bias_ready = pd_fall_ + params_.bias_ready_s;
    double vreg_ready = std::max(pd_fall_, ldo_on_) + params_.vreg_ready_s;
    double start = std::max({bias_ready, vreg_ready, kick_release_}) + params_.ring_start_s;
    if (std::isinf(start))
        ring_start_ = inf();
    else if (ring_start_ > t_ || start > t_)
        ring_start_ = std::max(start, t_);
}

void Loop::set_gate_delays(double open_s, double close_s) {
    gate_open_delay_ = open_s;
    gate_close_delay_ = close_s;
}

void Loop::set_gate(bool open) {
    if (open == gate_open_)
        return;
    Control c = effective();
    if (open) {
        gate_ = Gate{t_, 0, 0, c.band, c.pre_en, c.pre_sel};
    }
    set_counting(open && !c.cnt_clr);
    gate_open_ = open;
    if (!open) {
        gate_.close_s = t_;
        gate_.count = prescaler_;
        gates_.push_back(gate_);
    }
}

void Loop::set_counting(bool counting) {
    if (counting == counting_)
        return;
    if (counting)
        edge_base_ = std::floor(phi_) - prescaler_;
    else
        prescaler_ = static_cast<long>(std::floor(phi_) - edge_base_);
    counting_ = counting;
}

long Loop::prescaler_count() const {
    return counting_ ? static_cast<long>(std::floor(phi_) - edge_base_) : prescaler_;
}

// reference

void Loop::modulate_reference(double amplitude_s, double freq_hz) {
    mod_amplitude_ = amplitude_s;
    mod_freq_ = freq_hz;
    mod_start_ = ref_index_ * ref_period();
}

double Loop::reference_deviation(double nominal_s) const {
    double deviation = ref_jump_;
    if (mod_amplitude_ != 0 && nominal_s >= mod_start_)
        deviation += mod_amplitude_ * std::sin(2 * pi * mod_freq_ * (nominal_s - mod_start_));
    return deviation;
}

double Loop::reference_edge(long index) const {
    double nominal = index * ref_period();
    return nominal + reference_deviation(nominal) + params_.refbuf_delay_per_v * supply(nominal);
}

double Loop::falling_edge(long index) const {
    double nominal = (index + 0.5) * ref_period();
    return nominal + reference_deviation(nominal) + params_.refbuf_delay_per_v * supply(nominal);
}

// supply

void Loop::set_supply_ripple(double amplitude_v, double freq_hz) {
    ripple_v_ = amplitude_v;
    ripple_hz_ = freq_hz;
    if (amplitude_v == 0)
        return;
    std::complex<double> s(0, 2 * pi * freq_hz);
    double tau = params_.ring_kvreg_tau_s;
    std::complex<double> sensitivity =
        params_.ring_kvreg_per_v +
        (params_.ring_kvreg_fast_per_v - params_.ring_kvreg_per_v) * s * tau / (1.0 + s * tau);
    ripple_ring_per_v_ = params_.ldo_rejection(freq_hz) * sensitivity;
}

double Loop::supply(double time_s) const {
    return ripple_v_ == 0 ? 0.0 : ripple_v_ * std::sin(2 * pi * ripple_hz_ * time_s);
}

// filter and ring

Loop::Drive Loop::drive() const {
    Control c = effective();
    Drive d;
    if (c.pre_en) {
        d.preset = true;
        d.preset_v = c.pre_sel == 0 ? params_.vlo_v : c.pre_sel == 1 ? params_.vmid_v : params_.vhi_v;
        return d;
    }
    if (up_)
        d.current += params_.icp_up(c.icp);
    if (dn_)
        d.current -= params_.icp_dn(c.icp);
    return d;
}

void Loop::network_after(double dt, double& vc, double& v1) const {
    Drive d = drive();
    vc = vc_;
    v1 = v1_;
    if (d.preset) {
        double tau = params_.preset_settle_s /
                     std::log((params_.vhi_v - params_.vlo_v) / preset_tolerance_v);
        double decay = tau > 0 ? std::exp(-dt / tau) : 0.0;
        vc = d.preset_v + (vc_ - d.preset_v) * decay;
        v1 = d.preset_v + (v1_ - d.preset_v) * decay;
        return;
    }
    double c_sum = params_.c1_f + params_.c2_f;
    if (!(c_sum > 0) || !(params_.r_ohm > 0))
        return;

    // charge and difference of the two capacitors
    double tau = params_.r_ohm * params_.c1_f * params_.c2_f / c_sum;
    double charge = params_.c1_f * v1_ + params_.c2_f * vc_ + d.current * dt;
    double difference_end = d.current * params_.r_ohm * params_.c1_f / c_sum;
    double difference = difference_end + (vc_ - v1_ - difference_end) * std::exp(-dt / tau);
    vc = (charge + params_.c1_f * difference) / c_sum;
    v1 = (charge - params_.c2_f * difference) / c_sum;
}

double Loop::vctrl_after(double dt) const {
    double vc, v1;
    network_after(dt, vc, v1);
    return vc;
}

double Loop::frequency_at(double vctrl, double time_s) const {
    if (dead_)
        return 0;
    double f = ring_scale_ * params_.ring_hz(effective().band, vctrl);
    if (ripple_v_ == 0)
        return f;
    std::complex<double> phasor = std::polar(ripple_v_, 2 * pi * ripple_hz_ * time_s - pi / 2);
    return f * (1 + std::real(ripple_ring_per_v_ * phasor));
}

double Loop::ring_hz() const {
    return ring_running() ? frequency_at(vc_, t_) : 0.0;
}

double Loop::phase_after(double dt) const {
    if (!ring_running() || dt <= 0)
        return 0;

    // three-point Gauss-Legendre on steps of at most a nanosecond
    static const double node = std::sqrt(0.6);
    int steps = std::max(1, static_cast<int>(std::ceil(dt / quadrature_step)));
    double h = dt / steps;
    double cycles = 0;
    for (int i = 0; i < steps; ++i) {
        double middle = (i + 0.5) * h;
        double early = middle - node * h / 2, late = middle + node * h / 2;
        cycles += 5.0 / 9 * frequency_at(vctrl_after(early), t_ + early) +
                  8.0 / 9 * frequency_at(vctrl_after(middle), t_ + middle) +
                  5.0 / 9 * frequency_at(vctrl_after(late), t_ + late);
    }
    return cycles * h / 2;
}

double Loop::crossing(double cycles, double limit) const {
    double low = 0;
    double high = limit;
    double f = frequency_at(vc_, t_);
    double s = f > 0 ? std::min(cycles / f, limit) : 0.5 * limit;
    for (int i = 0; i < 60 && high - low > 1e-17; ++i) {
        double error = phase_after(s) - cycles;
        if (std::fabs(error) < 1e-12)
            break;
        (error < 0 ? low : high) = s;
        double slope = frequency_at(vctrl_after(s), t_ + s);
        double next = slope > 0 ? s - error / slope : -1;
        s = next > low && next < high ? next : 0.5 * (low + high);
    }
    return s;
}

void Loop::advance(double dt) {
    if (dt <= 0)
        return;
    phi_ += phase_after(dt);
    network_after(dt, vc_, v1_);
    t_ += dt;
}

// events

double Loop::next_fixed(double limit) const {
    double next = std::min({limit, up_end_, dn_end_, gate_change_at_,
                            reference_edge(ref_index_), falling_edge(fall_index_)});
    if (!fb_arrivals_.empty())
        next = std::min(next, fb_arrivals_.front());
    if (ring_start_ > t_)
        next = std::min(next, ring_start_);
    return next;
}

void Loop::handle_due() {
    for (;;) {
        double due = t_ + same_time;
        if (up_end_ <= due || dn_end_ <= due) {
            end_pulses();
        } else if (!fb_arrivals_.empty() && fb_arrivals_.front() <= due) {
            fb_arrivals_.pop_front();
            detector_edge(false);
        } else if (gate_change_at_ <= due) {
            gate_change_at_ = inf();
            set_gate(gate_change_to_);
        } else if (reference_edge(ref_index_) <= due) {
            ref_rise();
        } else if (falling_edge(fall_index_) <= due) {
            ref_fall();
        } else {
            return;
        }
    }
}

void Loop::run_until(double time_s) {
    for (;;) {
        handle_due();
        if (t_ >= time_s)
            return;
        double dt = next_fixed(time_s) - t_;

        // the next ring edge that matters, feedback or a counter clock
        double target = inf();
        if (ring_running()) {
            if (div_running_)
                target = fb_phi_;
            if (counting_)
                target = std::min(target, edge_base_ + 4 * (prescaler_count() / 4 + 1));
        }
        if (std::isfinite(target)) {
            double need = target - phi_;
            if (need <= 0) {
                ring_edge();
                continue;
            }
            if (phase_after(dt) >= need) {
                advance(crossing(need, dt));
                phi_ = target;
                ring_edge();
                continue;
            }
        }
        advance(dt);
    }
}

void Loop::run(double seconds) { run_until(t_ + seconds); }

void Loop::run_cycles(int cycles) { run_until(reference_edge(ref_index_ + cycles - 1)); }

void Loop::ring_edge() {
    if (div_running_ && phi_ >= fb_phi_) {
        fb_arrivals_.push_back(t_ + params_.div_delay_s + params_.div_delay_per_v * supply(t_));
        fb_phi_ += effective().ndiv;
    }
    if (counting_ && prescaler_count() % 4 == 0)
        eval_logic();
}

void Loop::ref_rise() {
    ++ref_index_;
    detector_edge(true);
    if (!held_) {
        logic_->top.ref_clk = 1;
        eval_logic();
    }
}

void Loop::ref_fall() {
    ++fall_index_;
    if (!held_) {
        logic_->top.ref_clk = 0;
        eval_logic();
    }
}

// detector

double Loop::ta_output(double skew) const {
    Control c = effective();
    if (!c.ta_en)
        return skew;
    double gain = params_.ta_gain.at(c.ta_gain);
    double input = skew - params_.ta_offset_s;
    double linear = params_.ta_linear_s;
    if (std::fabs(input) <= linear)
        return gain * input;

    // Beyond its linear range the TA is held to its least measured output/input ratio, so a
    // TA that saturates gives the slow pull-in it would give in silicon.
    return std::copysign(std::max(gain * linear, params_.ta_large_slope * std::fabs(input)), input);
}

void Loop::detector_edge(bool reference) {
    if (effective().pfd_rst || t_ < rearm_)
        return;
    if (reference && std::isinf(ref_seen_)) {
        ref_seen_ = t_;
        up_ = true;
    } else if (!reference && std::isinf(fb_seen_)) {
        fb_seen_ = t_;
        dn_ = true;
    }
    if (std::isinf(ref_seen_) || std::isinf(fb_seen_))
        return;

    // both edges in: the TA's output skew sets where each pulse ends
    double skew = ta_output(fb_seen_ - ref_seen_);
    up_end_ = std::max(t_, ref_seen_ + params_.pfd_reset_s + std::max(skew, 0.0));
    dn_end_ = std::max(t_, fb_seen_ + params_.pfd_reset_s + std::max(-skew, 0.0));
    rearm_ = std::max(up_end_, dn_end_);
    comparisons_.push_back({ref_seen_, fb_seen_});
    ref_seen_ = fb_seen_ = inf();
}

void Loop::end_pulses() {
    if (up_end_ <= t_ + same_time) {
        up_ = false;
        up_end_ = inf();
    }
    if (dn_end_ <= t_ + same_time) {
        dn_ = false;
        dn_end_ = inf();
    }
}

double Loop::phase_error() const {
    return comparisons_.empty() ? std::nan("") : comparisons_.back().error();
}

}
