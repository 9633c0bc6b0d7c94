// Event-driven loop: known answers
#include "figures.h"
#include "linear.h"
#include "loop.h"
#include "test_check.h"

#include <algorithm>
#include <string>

using namespace pll;

namespace {

Params tt() { return load_params("tests/cases/model_params_tt.txt", Mode::figures); }

}

int main() {
    const Codes codes{16, 8, 2, 10, true};

    // reference phase step: the error jumps by minus the step and returns to the static error
    {
        Loop loop(tt());
        StepResponse response = step_response(loop, codes, 50e-12, 10e-6, 4e-6);
        const auto& c = response.comparisons;
        double before = response.static_error_s;
        check::near(c.front().error(), before - 50e-12, 0.05e-12, "step reaches the detector whole");
        check::that(c[1].error() > c[0].error(), "the loop pulls the error back");
        check::near(c.back().error(), before, 0.5e-12, "static error again 4 us after the step");
        check::near(before, 1.66e-12, 0.3e-12, "static error from TA offset and pump mismatch");
        check::that(c.size() == 200, "a comparison at every reference edge for 4 us");
    }

    // the same step with the TA bypassed takes longer to come back
    {
        Loop fast(tt()), slow(tt());
        Codes bypass = codes;
        bypass.ta_en = false;
        fast.hold(codes);
        slow.hold(bypass);
        for (Loop* loop : {&fast, &slow}) {
            loop->run(10e-6);
            loop->clear_comparisons();
            loop->jump_reference(50e-12);
            loop->run(0.4e-6);
        }
        double after_fast = std::fabs(fast.phase_error() - 1.66e-12);
        double after_slow = std::fabs(slow.phase_error());
        check::that(after_slow > 2 * after_fast, "TA gain speeds the loop");
    }

    // jitter transfer by modulation against the sampled linear loop, and near the continuous one
    {
        Loop loop(tt());
        loop.hold(codes);
        loop.run(10e-6);
        LoopGain linear = loop_gain(loop.params(), 16, 8, 2, 10, loop.c1_voltage());
        Bandwidth measured = measure_bandwidth(loop, linear);
        double sampled = bandwidth_hz(linear);
        double continuous = bandwidth_hz(linear, Form::continuous);
        check::near(measured.bandwidth_hz, sampled, 0.03 * sampled, "bandwidth against sampled loop");
        check::near(measured.bandwidth_hz, continuous, 0.15 * continuous,
                    "bandwidth against continuous loop");
        check::near(measured.peaking_db, peaking_db(linear), 0.1, "peaking against sampled loop");
    }

    // a quarter of the pump current narrows the loop
    {
        Params params = tt();
        for (auto* currents : {&params.icp_up_a, &params.icp_dn_a})
            for (double& current : *currents)
                current /= 4;
        Loop loop(params);
        loop.hold(codes);
        loop.run(10e-6);
        LoopGain full = loop_gain(tt(), 16, 8, 2, 10, loop.c1_voltage());
        LoopGain linear = loop_gain(params, 16, 8, 2, 10, loop.c1_voltage());
        Bandwidth measured = measure_bandwidth(loop, linear);
        check::that(measured.bandwidth_hz < 0.6 * bandwidth_hz(full), "weak pump, lower bandwidth");
    }

    // counts of a known frequency through the logic and the prescaler: every preset gives a
    // whole number of ring cycles in 128 reference cycles, so the count is exact
    {
        Params params = tt();
        for (auto& row : params.tune_hz)
            for (size_t i = 0; i < row.size(); ++i)
                row[i] = 700.390625e6 + 250e6 * (params.tune_v[i] - params.tune_v.front());
        Loop loop(params);
        Calibration cal = calibrate(loop, 16);
        double window = 128 / params.fref_hz;
        check::near(cal.count_low, 1793, 0, "count at vlo");
        check::near(cal.count_mid, 2049, 0, "count at vmid");
        check::near(cal.count_high, 2305, 0, "count at vhi");
        bool same = false;
        for (const auto& gate : loop.gates())
            same |= gate.preset && gate.pre_sel == 1 && gate.count == cal.count_mid &&
                    std::fabs(gate.close_s - gate.open_s - window) < 1e-12;
        check::that(same, "logic reads the prescaler's own count");
    }

    // calibration at each end of the ratio range
    for (int ratio : {8, 16}) {
        Loop loop(tt());
        LockRun run = lock_run(loop, ratio, 40e-6);
        double vctrl = loop.c1_voltage();
        check::that(run.calibration.done && run.locked, "N = " + std::to_string(ratio) + " locks");
        check::near(loop.params().ring_hz(run.calibration.band, vctrl), ratio * 50e6, 1e3,
                    "ring at N times the reference");
        check::that(run.lock_time_s > 10e-6 && run.lock_time_s < 20e-6,
                    "lock time inside calibration plus acquisition");
    }

    // traced lock from reset: the same run as untraced, one row per reference cycle
    {
        Loop plain(tt()), traced(tt());
        LockRun expected = lock_run(plain, 16, 40e-6);
        std::vector<std::string> states;
        std::vector<Comparison> errors;
        size_t seen = 0;
        LockRun run = lock_run(traced, 16, 40e-6, [&](const Loop& loop) {
            states.push_back(loop.state());
            if (loop.comparisons().size() > seen)
                errors.push_back({loop.time(), loop.time() + loop.comparisons().back().error()});
            seen = loop.comparisons().size();
        });
        check::near(run.lock_time_s, expected.lock_time_s, 1e-15, "traced run locks as untraced");
        check::near(run.final_error_s, expected.final_error_s, 1e-18, "traced run ends as untraced");
        check::that(run.locked && states.back() == "TRACK", "trace ends locked in TRACK");
        check::near(states.size(), 1996, 0, "a row every reference cycle after the ratio is written");
        auto cycles = [&](const char* name) { return std::count(states.begin(), states.end(), name); };
        check::near(cycles("KVCO"), 420, 0, "KVCO cycles in the trace");
        check::near(cycles("TRIM"), 21, 0, "TRIM cycles in the trace");
        check::near(cycles("RELEASE"), 1, 0, "RELEASE cycles in the trace");
        double settled = settling_time(errors, run.calibration.release_s, 20e-12, 5e-6, nullptr);
        check::near(settled, run.lock_time_s, 20e-9, "lock time read from the trace");
    }

    // dead ring: back to power-up once, then cal_fail with the dead cause
    {
        Loop loop(tt());
        loop.kill_ring();
        Calibration cal = calibrate(loop, 16);
        check::that(cal.failed && !cal.done, "dead ring fails calibration");
        check::near(cal.fail_cause, 5, 0, "fail cause dead ring");
    }

    // a TA that saturates beyond its linear range pulls in slower than one that keeps its gain
    {
        double remaining[2];
        for (int i = 0; i < 2; ++i) {
            Params params = tt();
            params.ta_large_slope = i == 0 ? 1.0 : params.ta_gain.at(2);
            Loop loop(params);
            loop.hold(codes);
            loop.run(10e-6);
            loop.run_until(loop.reference_edge(loop.reference_edges()) - 0.5 * loop.ref_period());
            loop.clear_comparisons();
            loop.jump_reference(-2e-9);
            loop.run_cycles(10);
            remaining[i] = loop.comparisons().at(8).error();
        }
        check::that(remaining[0] > 1.5 * remaining[1] && remaining[1] > 0,
                    "saturating TA pulls in slower");
    }

    // a large phase jump in lock comes back through the TA's large-signal range
    {
        Loop loop(tt());
        loop.hold(codes);
        loop.run(10e-6);
        loop.jump_reference(-4e-9);
        loop.run(6e-6);
        check::near(loop.phase_error(), 1.66e-12, 1e-12, "4 ns jump recovered");
    }
    // supply ripple in the event-driven loop against the linear sum, one path at a time
    {
        const char* names[] = {"ring", "reference buffer", "divider", "phase buffer"};
        for (int path = 0; path < 4; ++path) {
            Params params = tt();
            if (path != 0)
                params.ring_kvreg_per_v = params.ring_kvreg_fast_per_v = 0;
            if (path != 1)
                params.refbuf_delay_per_v = 0;
            if (path != 2)
                params.div_delay_per_v = 0;
            if (path != 3)
                params.phbuf_delay_per_v = 0;
            for (double f : {1e6, 7e6}) {
                if (path > 0 && path < 3 && f > 5e6)
                    continue;
                Loop loop(params);
                loop.hold(codes);
                loop.run(5e-6);
                LoopGain linear = loop_gain(params, 16, 8, 2, 10, loop.c1_voltage());
                double expected = supply_jitter_pp(params, linear, f, 0.02);
                check::near(measure_supply_jitter(loop, f, 0.02, 5e-6, 2e-6), expected,
                            0.05 * expected,
                            std::string(names[path]) + " path at " + std::to_string(int(f / 1e6)) +
                                " MHz");
            }
        }
    }
    return check::result();
}
