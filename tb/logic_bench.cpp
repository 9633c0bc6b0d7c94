// Self-checking bench of pll_ctrl, its loops closed around the loop model
#include "loop.h"
#include "params.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <functional>
#include <string>
#include <vector>

namespace {

using pll::Control;
using pll::Loop;
using pll::Params;

// register map
constexpr int reg_ctrl = 0x0;
constexpr int reg_ratio = 0x1;
constexpr int reg_band = 0x2;
constexpr int reg_ta_gain = 0x3;
constexpr int reg_icp = 0x4;
constexpr int reg_k_low = 0x5;
constexpr int reg_k_high = 0x6;
constexpr int reg_status = 0x7;
constexpr int reg_count_low = 0x8;
constexpr int reg_count_mid = 0xA;
constexpr int reg_count_high = 0xC;
constexpr int reg_count_last = 0xE;

constexpr int ctrl_enable = 0x01;
constexpr int ctrl_auto_recal = 0x02;
constexpr int ctrl_band_override = 0x04;
constexpr int ctrl_trim_override = 0x08;
constexpr int ctrl_ta_enable = 0x10;
constexpr int ctrl_default = ctrl_enable | ctrl_auto_recal | ctrl_ta_enable;

constexpr int cause_reach = 1;
constexpr int cause_dead = 5;
constexpr int cause_lock = 4;

constexpr int k_default = 380;

// POWERUP 50, BAND 144, KVCO 420 and TRIM 21 cycles before RELEASE
constexpr int sequence_cycles = 635;
constexpr int neighbour_cycles = 24;
constexpr int band_cycles = 144;
constexpr int calibration_limit = 1000;
constexpr int lock_limit = 500;

class Bench {
public:
    void start(const std::string& name) {
        name_ = name;
        case_failures_ = 0;
        ++cases_;
    }

    void check(bool ok, const std::string& what) {
        if (ok)
            return;
        ++case_failures_;
        ++failed_checks_;
        std::printf("  %s: failed: %s\n", name_.c_str(), what.c_str());
    }

    void note(const std::string& text) const {
        std::printf("  %s: %s\n", name_.c_str(), text.c_str());
    }

    void finish() {
        std::printf("case %-26s %s\n", name_.c_str(), case_failures_ ? "miss" : "pass");
        if (case_failures_)
            misses_.push_back(name_);
    }

    void report() const {
        for (const auto& name : misses_)
            std::printf("missed case: %s\n", name.c_str());
        std::printf("cases_run = %d\n", cases_);
        std::printf("failed_checks = %d\n", failed_checks_);
    }

private:
    std::string name_;
    int cases_ = 0;
    int failed_checks_ = 0;
    int case_failures_ = 0;
    std::vector<std::string> misses_;
};

// Events seen at every half reference period
struct Trace {
    long cycle = 0;
    int powerups = 0;
    long powerup_at = -1;
    int releases = 0;
    long cal_done_at = -1;
    long cal_fail_at = -1;
    long locked_at = -1;
    long lol_at = -1;
    long release_at = -1;
    int release_on_rise = 0;
    int pfd_release_on_fall = 0;
    int pfd_release_late = 0;
    int preset_at_release = -1;
    bool locked_lost = false;
    Control last;
};

class Harness {
public:
    explicit Harness(const Params& params) : loop(params) {
        loop.reset(true);
        loop.run_cycles(4);
        trace.last = loop.control();
    }

    Loop loop;
    Trace trace;

    double period() const { return loop.ref_period(); }
    double next_rise() const { return loop.reference_edge(loop.reference_edges()); }

    // One reference cycle, sampled after its rising and after its falling edge
    void cycle() {
        double rise = next_rise();
        loop.run_until(rise + 0.25 * period());
        observe(true);
        loop.run_until(rise + 0.75 * period());
        observe(false);
        ++trace.cycle;
    }

    void cycles(long count) {
        for (long i = 0; i < count; ++i)
            cycle();
    }

    bool run_until(const std::function<bool()>& done, long limit) {
        for (long i = 0; i < limit; ++i) {
            if (done())
                return true;
            cycle();
        }
        return done();
    }

    // Until the calibration ends in lock or in cal_fail
    bool run_to_outcome(long limit) {
        return run_until([&] { return trace.locked_at >= 0 || trace.cal_fail_at >= 0; }, limit);
    }

    // The reset synchroniser takes two edges
    void release_reset() {
        loop.reset(false);
        cycles(3);
    }

    int read(int addr) { return loop.read(addr); }
    int read_wide(int addr) { return read(addr) | (read(addr + 1) << 8); }
    void write(int addr, int data) { loop.write(addr, data); }

    // Restart the calibration with a ratio and, if given, a gain constant
    void calibrate(int ratio, int gain_k = k_default, int ctrl = ctrl_default) {
        write(reg_ctrl, ctrl & ~ctrl_enable);
        write(reg_ratio, ratio);
        write(reg_k_low, gain_k & 0xff);
        write(reg_k_high, gain_k >> 8);
        write(reg_ctrl, ctrl | ctrl_enable);
        trace = Trace{};
        trace.last = loop.control();
    }

private:
    void observe(bool after_rise) {
        Control now = loop.control();
        Control& was = trace.last;
        if (now.kick && !now.pd && !(was.kick && !was.pd)) {
            ++trace.powerups;
            trace.powerup_at = trace.cycle;
        }
        if (!now.div_rst && was.div_rst) {
            ++trace.releases;
            trace.release_at = trace.cycle;
            trace.preset_at_release = was.pre_sel;
            if (after_rise)
                ++trace.release_on_rise;
        }
        if (!now.pfd_rst && was.pfd_rst) {
            if (!after_rise && trace.release_at == trace.cycle)
                ++trace.pfd_release_on_fall;
            else
                ++trace.pfd_release_late;
        }
        if (now.cal_done && !was.cal_done)
            trace.cal_done_at = trace.cycle;
        if (now.cal_fail && !was.cal_fail)
            trace.cal_fail_at = trace.cycle;
        if (now.locked && !was.locked)
            trace.locked_at = trace.cycle;
        if (!now.locked && was.locked)
            trace.locked_lost = true;
        if (now.lol && !was.lol)
            trace.lol_at = trace.cycle;
        was = now;
    }
};

Params scaled(const Params& params, double factor) {
    Params out = params;
    for (auto& row : out.tune_hz)
        for (auto& f : row)
            f *= factor;
    return out;
}

double ta_gain_of(int code) { return 3.0 * std::pow(1.213, code); }

// The band whose frequency at vmid is nearest the target
int nearest_band(const Params& params, int ratio) {
    double target = ratio * params.fref_hz;
    int best = 0;
    for (int band = 1; band < pll::band_count; ++band)
        if (std::fabs(params.ring_hz(band, params.vmid_v) - target) <
            std::fabs(params.ring_hz(best, params.vmid_v) - target))
            best = band;
    return best;
}

struct Trim {
    bool valid = false;
    int ta_gain = 0;
    int icp = 0;
    double error = 0;
    double gain = 0;
};

// The trim rule: gain of the parabola through the three counts at its own crossing of 128 * N,
// then the code pair whose A * icp * gain is nearest K * N, codes 2 to 5 first.
Trim trim_rule(long low, long mid, long high, int ratio, int gain_k) {
    double target = 128.0 * ratio;
    double b = 0.5 * (high - low);
    double a = 0.5 * (high + low - 2.0 * mid);
    double x = (target - mid) / b;
    for (int i = 0; i < 20; ++i)
        x -= (a * x * x + b * x + mid - target) / (2 * a * x + b);
    Trim best;
    best.gain = b + 2 * a * x;
    double wanted = gain_k * ratio / best.gain;
    for (int pass = 0; pass < 2 && !best.valid; ++pass)
        for (int code = 0; code < 8; ++code) {
            if (pass == 0 && (code < 2 || code > 5))
                continue;
            int icp = static_cast<int>(std::lround(wanted / ta_gain_of(code)));
            if (icp < 1 || icp > 15)
                continue;
            double error = std::fabs(ta_gain_of(code) * icp - wanted) / wanted;
            if (!best.valid || error < best.error) {
                best.valid = true;
                best.ta_gain = code;
                best.icp = icp;
                best.error = error;
            }
        }
    return best;
}

// Checks of a calibration that should succeed and lock
void check_locked_calibration(Bench& bench, Harness& h, const Params& params, int ratio,
                              int gain_k = k_default, int expect_band = -1,
                              int expect_cycles = sequence_cycles) {
    bool done = h.run_to_outcome(calibration_limit + lock_limit);
    bench.check(done && h.trace.locked_at >= 0, "locked within " +
                std::to_string(calibration_limit + lock_limit) + " cycles");
    bench.check(h.trace.cal_fail_at < 0, "no cal_fail");
    bench.check(h.trace.powerups == 1, "one power-up, saw " + std::to_string(h.trace.powerups));
    long sequence = h.trace.cal_done_at - h.trace.powerup_at;
    bench.check(h.trace.cal_done_at >= 0 && sequence == expect_cycles,
                "cal_done " + std::to_string(sequence) + " cycles after power-up, expected " +
                    std::to_string(expect_cycles));
    if (h.trace.cal_done_at >= 0 && h.trace.locked_at >= 0)
        bench.check(h.trace.locked_at - h.trace.cal_done_at <= lock_limit,
                    "locked within 500 cycles of release");

    // release order
    bench.check(h.trace.releases == 1 && h.trace.release_on_rise == 1,
                "div_rst released once, on a rising edge");
    bench.check(h.trace.pfd_release_on_fall == 1 && h.trace.pfd_release_late == 0,
                "pfd_rst released on the falling edge after div_rst");

    // counts at vlo, vmid, vhi against the model's own gate counts
    long low = h.read_wide(reg_count_low);
    long mid = h.read_wide(reg_count_mid);
    long high = h.read_wide(reg_count_high);
    std::vector<long> gate_counts;
    for (const auto& gate : h.loop.gates())
        if (std::lround((gate.close_s - gate.open_s) / h.period()) == 128)
            gate_counts.push_back(gate.count);
    bool have = gate_counts.size() >= 3;
    bench.check(have, "three 128-cycle gates in the model");
    if (have) {
        size_t n = gate_counts.size();
        bench.check(low == gate_counts[n - 3] && mid == gate_counts[n - 2] &&
                        high == gate_counts[n - 1],
                    "counts " + std::to_string(low) + " " + std::to_string(mid) + " " +
                        std::to_string(high) + " equal the model's " +
                        std::to_string(gate_counts[n - 3]) + " " +
                        std::to_string(gate_counts[n - 2]) + " " +
                        std::to_string(gate_counts[n - 1]));
    }

    // band nearest the target, within one count of the 16-cycle window
    int band = h.read(reg_band);
    int nearest = expect_band >= 0 ? expect_band : nearest_band(params, ratio);
    double target = ratio * params.fref_hz;
    double slack = params.fref_hz / 16;
    bench.check(std::fabs(params.ring_hz(band, params.vmid_v) - target) <=
                    std::fabs(params.ring_hz(nearest, params.vmid_v) - target) + slack,
                "band " + std::to_string(band) + " as near the target as band " +
                    std::to_string(nearest));
    if (expect_band >= 0)
        bench.check(band == expect_band,
                    "band " + std::to_string(band) + ", expected " + std::to_string(expect_band));

    // trim against the rule
    Trim rule = trim_rule(low, mid, high, ratio, gain_k);
    int ta_gain = h.read(reg_ta_gain);
    int icp = h.read(reg_icp);
    double wanted = gain_k * ratio / rule.gain;
    double error = std::fabs(ta_gain_of(ta_gain) * icp - wanted) / wanted;
    bench.check(rule.valid, "the rule finds a trim");
    bench.check(error <= rule.error + 0.03,
                "trim ta_gain " + std::to_string(ta_gain) + " icp " + std::to_string(icp) +
                    " is " + std::to_string(100 * error) + "% off K*N, the rule's " +
                    std::to_string(rule.ta_gain) + "/" + std::to_string(rule.icp) + " " +
                    std::to_string(100 * rule.error) + "%");
    if (rule.valid && rule.ta_gain >= 2 && rule.ta_gain <= 5)
        bench.check(ta_gain >= 2 && ta_gain <= 5, "ta_gain among codes 2 to 5");

    // preset nearest the target
    double t128 = 128.0 * ratio;
    long counts[3] = {low, mid, high};
    int preset = 0;
    for (int i = 1; i < 3; ++i)
        if (std::fabs(counts[i] - t128) < std::fabs(counts[preset] - t128))
            preset = i;
    bench.check(h.trace.preset_at_release == preset,
                "preset " + std::to_string(h.trace.preset_at_release) + " at release, nearest " +
                    std::to_string(preset));

    // in lock
    h.cycles(300);
    Control c = h.loop.control();
    bench.check(c.locked && !c.lol && !h.trace.locked_lost, "stays locked, no lol");
    long last = h.read_wide(reg_count_last);
    bench.check(std::labs(last - 64L * ratio) <= 1,
                "64-cycle count " + std::to_string(last) + " within 1 of " +
                    std::to_string(64 * ratio));
    double error_s = h.loop.phase_error();
    bench.check(std::fabs(error_s) < 50e-12,
                "phase error " + std::to_string(error_s * 1e12) + " ps within 50 ps");
    int status = h.read(reg_status);
    bench.check((status & 0x0f) == 0x05, "status reads locked and cal_done");

    bench.note("band " + std::to_string(band) + ", ta_gain " + std::to_string(ta_gain) + ", icp " +
               std::to_string(icp) + ", counts " + std::to_string(low) + " " +
               std::to_string(mid) + " " + std::to_string(high) + ", locked " +
               std::to_string(h.trace.locked_at - h.trace.cal_done_at) +
               " cycles after release, phase error " + std::to_string(error_s * 1e12) + " ps");
}

void case_ratio(Bench& bench, const Params& params, int ratio) {
    bench.start("ratio_" + std::to_string(ratio));
    Harness h(params);
    h.release_reset();
    h.calibrate(ratio);
    check_locked_calibration(bench, h, params, ratio);
    bench.finish();
}

// Band just below the target and nearer it than the band above, which the search keeps
void case_band_edge(Bench& bench, const Params& base) {
    bench.start("band_edge");
    const int ratio = 12;
    const int upper = 13;
    double target = ratio * base.fref_hz;
    Params params = scaled(base, 0.995 * target / base.ring_hz(upper + 1, base.vmid_v));
    Harness h(params);
    h.release_reset();
    h.calibrate(ratio);
    check_locked_calibration(bench, h, params, ratio, k_default, upper + 1);
    bench.finish();
}

// A slow ring at N = 16 needs band 0, a fast ring at N = 8 band 31
void case_end_band(Bench& bench, const Params& base, int ratio, int band, double margin) {
    bench.start(band == 0 ? "end_band_slow_16" : "end_band_fast_8");
    double target = ratio * base.fref_hz;
    Params params = scaled(base, margin * target / base.ring_hz(band, base.vmid_v));
    Harness h(params);
    h.release_reset();
    h.calibrate(ratio);
    int cycles = band == 31 ? sequence_cycles - neighbour_cycles : sequence_cycles;
    check_locked_calibration(bench, h, params, ratio, k_default, band, cycles);
    bench.finish();
}

void check_failed_at_vmid(Bench& bench, Harness& h, int cause) {
    Control c = h.loop.control();
    bench.check(c.cal_fail && !c.cal_done && !c.locked, "cal_fail set, cal_done and locked low");
    bench.check(c.pre_en && c.pre_sel == 1, "loop preset at vmid");
    bench.check(c.pfd_rst && c.div_rst, "detector and divider held in reset");
    int status = h.read(reg_status);
    bench.check(((status >> 4) & 7) == cause,
                "failure cause " + std::to_string((status >> 4) & 7) + ", expected " +
                    std::to_string(cause));
    h.cycles(200);
    c = h.loop.control();
    bench.check(c.cal_fail && c.pre_en && c.pre_sel == 1, "stays failed at vmid");
}

// No band reaches the target: 800 MHz even at vhi, or 400 MHz as slowly as band 31 at vlo
void case_unreachable(Bench& bench, const Params& base, bool too_fast) {
    bench.start(too_fast ? "unreachable_fast" : "unreachable");
    const int ratio = too_fast ? 8 : 16;
    const int end_band = too_fast ? 31 : 0;
    double target = ratio * base.fref_hz;
    double scale = too_fast ? 1.05 * target / base.ring_hz(31, base.vlo_v)
                            : 0.95 * target / base.ring_hz(0, base.vhi_v);
    Params params = scaled(base, scale);
    Harness h(params);
    h.release_reset();
    h.calibrate(ratio);
    h.run_until([&] { return h.trace.cal_fail_at >= 0; }, calibration_limit);
    bench.check(h.trace.cal_fail_at >= 0, "cal_fail within " + std::to_string(calibration_limit) +
                                              " cycles");
    bench.check(h.read(reg_band) == end_band, "end band " + std::to_string(end_band) + " kept");
    bench.check(h.trace.releases == 0, "loop never released");
    check_failed_at_vmid(bench, h, cause_reach);
    bench.finish();
}

// A ring that never starts counts zero: one more power-up, then cal_fail
void case_dead_ring(Bench& bench, const Params& params) {
    bench.start("dead_ring");
    Harness h(params);
    h.loop.kill_ring();
    h.release_reset();
    h.calibrate(16);
    h.run_until([&] { return h.trace.cal_fail_at >= 0; }, calibration_limit);
    bench.check(h.trace.cal_fail_at >= 0, "cal_fail");
    bench.check(h.trace.powerups == 2, "power-up twice, saw " + std::to_string(h.trace.powerups));
    bench.check(h.trace.releases == 0, "loop never released");
    check_failed_at_vmid(bench, h, cause_dead);

    // a ring that starts later calibrates once enable is set again
    h.loop.kill_ring(false);
    h.calibrate(16);
    h.run_to_outcome(calibration_limit + lock_limit);
    bench.check(h.trace.locked_at >= 0 && h.trace.powerups == 1,
                "locks after enable is set again, with one power-up");
    bench.check((h.read(reg_status) & 0x78) == 0, "failure cause cleared");
    bench.finish();
}

// Gate edges whose delays differ by one ring period read 64 * N + 1 or - 1 in every window
void case_gate_skew(Bench& bench, const Params& params, int sign) {
    bench.start(sign > 0 ? "gate_skew_plus_one" : "gate_skew_minus_one");
    const int ratio = 16;
    double ring_period = 1.0 / (ratio * params.fref_hz);
    Harness h(params);
    if (sign > 0)
        h.loop.set_gate_delays(0.1e-9, 0.1e-9 + ring_period);
    else
        h.loop.set_gate_delays(0.1e-9 + ring_period, 0.1e-9);
    h.release_reset();
    h.calibrate(ratio);
    bool locked = h.run_to_outcome(calibration_limit + lock_limit);
    bench.check(locked && h.trace.locked_at >= 0, "locked");
    h.cycles(300);
    long last = h.read_wide(reg_count_last);
    bench.check(last == 64L * ratio + sign, "64-cycle count " + std::to_string(last) +
                                                 ", expected " +
                                                 std::to_string(64 * ratio + sign));
    Control c = h.loop.control();
    bench.check(c.locked && !c.lol && !c.cal_fail, "stays locked");
    bench.finish();
}

// After lock a disturbance that the loop can't ride through: lol, then a new calibration
void case_disturbance(Bench& bench, const Params& params, bool phase_jump) {
    bench.start(phase_jump ? "reference_phase_jump" : "ring_frequency_step");
    const int ratio = 16;
    Harness h(params);
    h.release_reset();
    h.calibrate(ratio);
    h.run_to_outcome(calibration_limit + lock_limit);
    h.cycles(200);
    bench.check(h.trace.locked_at >= 0 && h.loop.control().locked, "locked before the disturbance");
    int band_before = h.read(reg_band);

    if (phase_jump)
        h.loop.jump_reference(0.45 * h.period());
    else
        h.loop.scale_ring(0.9);
    h.trace.locked_at = -1;
    h.trace.cal_done_at = -1;
    h.trace.releases = 0;
    h.run_until([&] { return h.trace.lol_at >= 0; }, 300);
    bench.check(h.trace.lol_at >= 0, "lol within 300 cycles");
    Control c = h.loop.control();
    bench.check(!c.locked, "locked falls with lol");
    bench.check(c.div_rst && c.pfd_rst && c.pre_en, "auto recalibration holds the loop");

    h.run_to_outcome(calibration_limit + lock_limit);
    bench.check(h.trace.releases == 1, "recalibrated and released once");
    bench.check(h.trace.locked_at >= 0, "locked again");
    bench.check(h.trace.cal_fail_at < 0, "no cal_fail");
    h.cycles(100);
    c = h.loop.control();
    bench.check(c.locked && !c.lol, "locked, lol cleared by the new lock");
    if (!phase_jump)
        bench.check(h.read(reg_band) < band_before, "a faster band after the ring slowed");
    bench.finish();
}

// A new N after lock: lol, then a calibration at the new ratio
void case_ratio_change(Bench& bench, const Params& params) {
    bench.start("ratio_change");
    Harness h(params);
    h.release_reset();
    h.calibrate(16);
    h.run_to_outcome(calibration_limit + lock_limit);
    h.cycles(200);
    bench.check(h.loop.control().locked, "locked at N = 16");
    h.trace.locked_at = -1;
    h.trace.releases = 0;
    h.write(reg_ratio, 12);
    h.run_until([&] { return h.trace.lol_at >= 0; }, 300);
    bench.check(h.trace.lol_at >= 0, "lol after the ratio changed");
    h.run_to_outcome(calibration_limit + lock_limit);
    bench.check(h.trace.releases == 1 && h.trace.locked_at >= 0, "recalibrated and locked");
    h.cycles(300);
    long last = h.read_wide(reg_count_last);
    bench.check(std::labs(last - 64L * 12) <= 1,
                "64-cycle count " + std::to_string(last) + " within 1 of 768");
    bench.finish();
}

// Without auto recalibration lol stays until written off, and the loop pulls in by itself
void case_lol_held(Bench& bench, const Params& params) {
    bench.start("lol_without_recalibration");
    Harness h(params);
    h.release_reset();
    h.calibrate(16, k_default, ctrl_default & ~ctrl_auto_recal);
    h.run_to_outcome(calibration_limit + lock_limit);
    h.cycles(200);
    bench.check(h.loop.control().locked, "locked before the jump");
    h.trace.releases = 0;
    h.loop.jump_reference(0.45 * h.period());
    h.run_until([&] { return h.trace.lol_at >= 0; }, 300);
    bench.check(h.trace.lol_at >= 0, "lol after the jump");
    Control c = h.loop.control();
    bench.check(!c.div_rst && !c.pfd_rst && !c.pre_en, "loop left closed");
    bench.check((h.read(reg_status) & 0x02) != 0, "status shows lol");
    h.write(reg_status, 0x02);
    bench.check(!h.loop.control().lol && (h.read(reg_status) & 0x02) == 0,
                "writing one to status bit 1 clears lol");
    h.trace.locked_at = -1;
    h.run_until([&] { return h.trace.locked_at >= 0; }, lock_limit);
    bench.check(h.trace.locked_at >= 0, "locked again without a calibration");
    bench.check(h.trace.releases == 0, "no new release");
    bench.finish();
}

// A loop that can't lock: one retry, then cal_fail at vmid
void case_no_lock(Bench& bench, const Params& base) {
    bench.start("no_lock_retry");
    const int ratio = 12;
    double target = ratio * base.fref_hz;
    Params params =
        scaled(base, 1.015 * target / base.ring_hz(nearest_band(base, ratio), base.vmid_v));
    std::fill(params.icp_up_a.begin(), params.icp_up_a.end(), 0.0);
    std::fill(params.icp_dn_a.begin(), params.icp_dn_a.end(), 0.0);
    Harness h(params);
    h.release_reset();
    h.calibrate(ratio);
    h.run_until([&] { return h.trace.cal_fail_at >= 0; }, 3 * (calibration_limit + lock_limit));
    bench.check(h.trace.cal_fail_at >= 0, "cal_fail");
    bench.check(h.trace.locked_at < 0, "never locked");
    bench.check(h.trace.releases == 2, "released twice, saw " + std::to_string(h.trace.releases));
    h.trace.releases = 0;
    check_failed_at_vmid(bench, h, cause_lock);
    bench.finish();
}

// Register reads, writes, clamps and overrides
void case_registers(Bench& bench, const Params& params) {
    bench.start("registers");
    Harness h(params);
    h.release_reset();
    h.cycles(2);
    bench.check(h.read(reg_ctrl) == ctrl_default, "control resets to enable, auto, TA on");
    bench.check(h.read(reg_ratio) == 16, "N resets to 16");
    bench.check(h.read(reg_k_low) == (k_default & 0xff) && h.read(reg_k_high) == k_default >> 8,
                "K resets to 380");

    h.write(reg_ratio, 5);
    bench.check(h.read(reg_ratio) == 8 && h.loop.control().ndiv == 8, "N below 8 clamps to 8");
    h.write(reg_ratio, 23);
    bench.check(h.read(reg_ratio) == 16 && h.loop.control().ndiv == 16, "N above 16 clamps to 16");
    h.write(reg_ratio, 11);
    bench.check(h.read(reg_ratio) == 11 && h.loop.control().ndiv == 11, "N reads back 11");
    h.write(reg_k_low, 0x2c);
    h.write(reg_k_high, 0x03);
    bench.check(h.read(reg_k_low) == 0x2c && h.read(reg_k_high) == 0x03, "K reads back 812");

    h.write(reg_ctrl, ctrl_default | ctrl_band_override | ctrl_trim_override);
    h.write(reg_band, 21);
    h.write(reg_ta_gain, 6);
    h.write(reg_icp, 13);
    Control c = h.loop.control();
    bench.check(c.band == 21 && c.ta_gain == 6 && c.icp == 13, "manual codes reach the outputs");
    bench.check(h.read(reg_band) == 21 && h.read(reg_ta_gain) == 6 && h.read(reg_icp) == 13,
                "manual codes read back");
    h.write(reg_ctrl, ctrl_default & ~ctrl_ta_enable & ~ctrl_enable);
    h.cycles(2);
    c = h.loop.control();
    bench.check(!c.ta_en, "TA bypass reaches ta_en");
    bench.check(c.pd && !c.ldo_en, "enable low powers down");
    bench.check(h.read(reg_ctrl) == (ctrl_auto_recal), "control reads back");

    // calibration with a changed K follows the rule with that K
    const int ratio = 12;
    const int gain_k = 300;
    h.calibrate(ratio, gain_k);
    check_locked_calibration(bench, h, params, ratio, gain_k);

    // status bits against the pins, lol cleared by writing one
    int status = h.read(reg_status);
    c = h.loop.control();
    bench.check((status & 1) == c.locked && ((status >> 1) & 1) == c.lol &&
                    ((status >> 2) & 1) == c.cal_done && ((status >> 3) & 1) == c.cal_fail,
                "status bits equal the pins");
    bench.finish();
}

// Manual band and trim: the calibration skips the search and keeps the codes
void case_manual(Bench& bench, const Params& params) {
    bench.start("manual_override");
    const int ratio = 16;
    int band = nearest_band(params, ratio);
    Harness h(params);
    h.release_reset();
    h.write(reg_band, band);
    h.write(reg_ta_gain, 3);
    h.write(reg_icp, 9);
    h.calibrate(ratio, k_default, ctrl_default | ctrl_band_override | ctrl_trim_override);
    bool seen_other = false;
    bool done = h.run_until([&] {
        seen_other |= h.loop.control().band != band;
        return h.trace.locked_at >= 0 || h.trace.cal_fail_at >= 0;
    }, calibration_limit + lock_limit);
    bench.check(done && h.trace.locked_at >= 0, "locked");
    bench.check(!seen_other, "band held at the manual code");
    long sequence = h.trace.cal_done_at - h.trace.powerup_at;
    bench.check(h.trace.cal_done_at >= 0 && sequence == sequence_cycles - band_cycles,
                "search skipped, cal_done " + std::to_string(sequence) +
                    " cycles after power-up");
    Control c = h.loop.control();
    bench.check(c.ta_gain == 3 && c.icp == 9, "manual trim codes kept");
    bench.finish();
}

// Reset during the gain count, then a whole calibration
void case_reset_in_calibration(Bench& bench, const Params& params) {
    bench.start("reset_in_calibration");
    const int ratio = 16;
    Harness h(params);
    h.release_reset();
    h.calibrate(ratio);
    h.cycles(400);
    Control c = h.loop.control();
    bench.check(c.pre_en && !c.kick && !c.cal_done, "in the gain count at cycle 400");
    h.loop.reset(true);
    h.cycles(3);
    c = h.loop.control();
    bench.check(c.pd && !c.ldo_en && c.kick && !c.cnt_en && c.cnt_clr && c.div_rst && c.pfd_rst &&
                    !c.pre_en && !c.cal_done && !c.cal_fail && !c.locked && !c.lol,
                "outputs at their reset values");
    bench.check(h.read(reg_ratio) == 16 && h.read(reg_ctrl) == ctrl_default,
                "registers at their reset values");
    h.trace = Trace{};
    h.trace.last = h.loop.control();
    h.release_reset();
    check_locked_calibration(bench, h, params, ratio);
    bench.finish();
}

}

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench PARAMS\n");
        return 2;
    }
    try {
        Params params = pll::load_params(argv[1], pll::Mode::step);
        Bench bench;
        case_ratio(bench, params, 16);
        case_ratio(bench, params, 12);
        case_ratio(bench, params, 8);
        case_band_edge(bench, params);
        case_end_band(bench, params, 16, 0, 0.97);
        case_end_band(bench, params, 8, 31, 1.03);
        case_unreachable(bench, params, false);
        case_dead_ring(bench, params);
        case_gate_skew(bench, params, +1);
        case_gate_skew(bench, params, -1);
        case_disturbance(bench, params, true);
        case_disturbance(bench, params, false);
        case_no_lock(bench, params);
        case_unreachable(bench, params, true);
        case_ratio_change(bench, params);
        case_lol_held(bench, params);
        case_registers(bench, params);
        case_manual(bench, params);
        case_reset_in_calibration(bench, params);
        bench.report();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
    return 0;
}
