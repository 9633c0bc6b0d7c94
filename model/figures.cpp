// Loop figures from the event-driven model
#include "figures.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <stdexcept>

namespace pll {

namespace {

constexpr double pi = 3.14159265358979323846;

double decibels(std::complex<double> value) { return 20 * std::log10(std::abs(value)); }

// Least squares of offset, drift, cosine and sine at omega
std::array<double, 4> fit_sine(const std::vector<double>& t, const std::vector<double>& y,
                               double omega) {
    double normal[4][5] = {};
    for (size_t k = 0; k < t.size(); ++k) {
        double basis[4] = {1, t[k], std::cos(omega * t[k]), std::sin(omega * t[k])};
        for (int r = 0; r < 4; ++r) {
            for (int c = 0; c < 4; ++c)
                normal[r][c] += basis[r] * basis[c];
            normal[r][4] += basis[r] * y[k];
        }
    }
    for (int p = 0; p < 4; ++p) {
        int best = p;
        for (int r = p + 1; r < 4; ++r)
            if (std::fabs(normal[r][p]) > std::fabs(normal[best][p]))
                best = r;
        std::swap(normal[p], normal[best]);
        for (int r = 0; r < 4; ++r) {
            if (r == p)
                continue;
            double factor = normal[r][p] / normal[p][p];
            for (int c = p; c < 5; ++c)
                normal[r][c] -= factor * normal[p][c];
        }
    }
    std::array<double, 4> result{};
    for (int r = 0; r < 4; ++r)
        result[r] = normal[r][4] / normal[r][r];
    return result;
}

}

Calibration calibrate(Loop& loop, int ratio, int max_cycles, const CycleObserver& observe) {
    Calibration cal;
    cal.ratio = ratio;
    loop.reset(true);
    loop.run_cycles(2);
    loop.reset(false);
    cal.release_s = loop.time();

    // the registers leave reset two cycles after rst_n, through the synchroniser
    loop.run_cycles(3);
    loop.write(reg::ratio, ratio);

    for (int cycle = 0; cycle < max_cycles; ++cycle) {
        Control c = loop.control();
        if (c.cal_done || c.cal_fail)
            break;
        loop.run_cycles(1);
        if (observe)
            observe(loop);
    }

    // each read takes a reference cycle
    auto read = [&](int addr) {
        int value = loop.read(addr);
        if (observe)
            observe(loop);
        return value;
    };
    auto read_count = [&](int addr) {
        int low = read(addr);
        return low | (read(addr + 1) << 8);
    };

    Control c = loop.control();
    cal.done = c.cal_done;
    cal.failed = c.cal_fail;
    cal.done_s = loop.time();
    cal.band = c.band;
    cal.ta_gain = c.ta_gain;
    cal.icp = c.icp;
    cal.fail_cause = (read(reg::status) >> 4) & 7;
    cal.count_low = read_count(reg::count_low);
    cal.count_mid = read_count(reg::count_mid);
    cal.count_high = read_count(reg::count_high);
    return cal;
}

double settling_time(const std::vector<Comparison>& comparisons, double start_s,
                     double tolerance_s, double final_window_s, double* final_error_s) {
    if (comparisons.empty())
        return -1;
    double end = comparisons.back().ref_s;
    double sum = 0;
    int count = 0;
    for (const auto& c : comparisons)
        if (c.ref_s >= end - final_window_s) {
            sum += c.error();
            ++count;
        }
    double final_error = sum / count;
    if (final_error_s)
        *final_error_s = final_error;

    // the comparison after the last one outside the tolerance
    double settled = -1;
    for (size_t k = comparisons.size(); k-- > 0;) {
        if (std::fabs(comparisons[k].error() - final_error) > tolerance_s) {
            if (k + 1 == comparisons.size())
                return -1;
            settled = comparisons[k + 1].ref_s;
            break;
        }
        settled = comparisons[k].ref_s;
    }
    return settled - start_s;
}

LockRun lock_run(Loop& loop, int ratio, double run_s, const CycleObserver& observe) {
    LockRun run;
    loop.clear_comparisons();
    run.calibration = calibrate(loop, ratio, 3000, observe);
    if (!run.calibration.done)
        return run;

    // A traced run stops on every reference edge, which is an event of the untraced run as
    // well, so both take the same steps.
    double end = run.calibration.release_s + run_s;
    if (observe)
        while (loop.time() < end) {
            loop.run_until(std::min(end, loop.reference_edge(loop.reference_edges())));
            observe(loop);
        }
    loop.run_until(end);
    run.lock_time_s = settling_time(loop.comparisons(), run.calibration.release_s, 20e-12, 5e-6,
                                    &run.final_error_s);
    run.locked = loop.control().locked;
    return run;
}

std::complex<double> measure_transfer(Loop& loop, double freq_hz, double amplitude_s,
                                      double settle_s, double window_s) {
    loop.modulate_reference(amplitude_s, freq_hz);
    double start = loop.modulation_start();
    loop.run(settle_s);
    loop.clear_comparisons();
    double periods = std::max(1.0, std::ceil(window_s * freq_hz));
    loop.run(periods / freq_hz);
    loop.modulate_reference(0, 0);

    // feedback deviation from the reference's own grid
    double period = loop.ref_period();
    std::vector<double> times, deviations;
    for (const auto& c : loop.comparisons()) {
        double nominal = std::round(c.ref_s / period) * period;
        times.push_back(nominal - start);
        deviations.push_back(c.fb_s - nominal);
    }
    if (times.size() < 8)
        throw std::runtime_error("too few comparisons to measure the jitter transfer");
    auto fit = fit_sine(times, deviations, 2 * pi * freq_hz);
    return std::complex<double>(fit[3], fit[2]) / amplitude_s;
}

Bandwidth measure_bandwidth(Loop& loop, const LoopGain& linear) {
    const double amplitude = 20e-12;
    const double settle = 5e-6;
    const double window = 4e-6;
    Bandwidth result;
    auto gain_db = [&](double f) {
        ++result.measurements;
        return decibels(measure_transfer(loop, f, amplitude, settle, window));
    };

    // -3 dB crossing, bracketed and then interpolated in log f
    double low = 0.85 * bandwidth_hz(linear), high = low / 0.85 * 1.15;
    if (!(low > 0))
        throw std::runtime_error("linear loop has no -3 dB frequency");
    double low_db = gain_db(low), high_db = gain_db(high);
    for (int i = 0; i < 8 && !(low_db >= -3 && high_db < -3); ++i) {
        if (high_db >= -3) {
            low = high, low_db = high_db;
            high *= 1.3, high_db = gain_db(high);
        } else {
            high = low, high_db = low_db;
            low /= 1.3, low_db = gain_db(low);
        }
    }
    if (!(low_db >= -3 && high_db < -3))
        throw std::runtime_error("jitter transfer does not cross -3 dB near the linear estimate");
    auto interpolate = [&]() {
        return low * std::pow(high / low, (low_db + 3) / (low_db - high_db));
    };
    double middle = interpolate();
    double middle_db = gain_db(middle);
    (middle_db >= -3 ? low : high) = middle;
    (middle_db >= -3 ? low_db : high_db) = middle_db;
    result.bandwidth_hz = interpolate();

    // peaking from a parabola in log f through three points about the linear peak
    double peak = peak_hz(linear);
    double x[3] = {std::log(peak / 1.33), std::log(peak), std::log(peak * 1.33)};
    double y[3] = {gain_db(std::exp(x[0])), gain_db(std::exp(x[1])), gain_db(std::exp(x[2]))};
    double curvature = (y[2] - 2 * y[1] + y[0]) / std::pow(x[1] - x[0], 2);
    double best = std::max({y[0], y[1], y[2]});
    if (curvature < 0) {
        double slope = (y[2] - y[0]) / (x[2] - x[0]);
        double vertex = x[1] - slope / curvature;
        if (vertex > x[0] && vertex < x[2])
            best = std::max(best, y[1] + slope * (vertex - x[1]) +
                                      0.5 * curvature * std::pow(vertex - x[1], 2));
    }
    result.peaking_db = std::max(0.0, best);
    return result;
}

double measure_supply_jitter(Loop& loop, double freq_hz, double amplitude_v, double settle_s,
                             double window_s) {
    loop.set_supply_ripple(amplitude_v, freq_hz);
    loop.run(settle_s);

    // output edge deviation from an ideal clock at N times the reference
    const double step = 1e-9;
    double carrier = loop.control().ndiv * loop.params().fref_hz;
    double start = loop.time(), phase = loop.ring_phase();
    int samples = static_cast<int>(std::ceil(window_s * freq_hz) / freq_hz / step);
    std::vector<double> times, deviations;
    for (int k = 0; k <= samples; ++k) {
        double t = start + k * step;
        loop.run_until(t);
        times.push_back(t);
        deviations.push_back(t - start - (loop.ring_phase() - phase) / carrier +
                             loop.params().phbuf_delay_per_v * loop.supply(t));
    }
    loop.set_supply_ripple(0, 0);
    auto fit = fit_sine(times, deviations, 2 * pi * freq_hz);
    return 2 * std::hypot(fit[2], fit[3]);
}

StepResponse step_response(Loop& loop, const Codes& codes, double step_s, double settle_s,
                           double record_s) {
    StepResponse response;
    loop.hold(codes);
    loop.run(settle_s);

    // stop between edges so that no comparison straddles the step
    loop.run_until(loop.reference_edge(loop.reference_edges()) - 0.5 * loop.ref_period());
    response.static_error_s = loop.phase_error();
    loop.clear_comparisons();
    loop.jump_reference(step_s);
    loop.run(record_s);
    response.comparisons = loop.comparisons();
    return response;
}

Pick largest(const std::vector<double>& values) {
    if (values.empty())
        throw std::runtime_error("largest of nothing");
    size_t at = std::max_element(values.begin(), values.end()) - values.begin();
    return {values[at], at};
}

Pick smallest(const std::vector<double>& values) {
    if (values.empty())
        throw std::runtime_error("smallest of nothing");
    size_t at = std::min_element(values.begin(), values.end()) - values.begin();
    return {values[at], at};
}

}
