// Linear loop: transfer, bandwidth and the jitter sums
#include "linear.h"

#include <cmath>

namespace pll {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;
const std::complex<double> j(0, 1);

// Integral over log-spaced points, trapezoids in ln f
template <class Density>
double integrate(Density density, double low_hz, double high_hz) {
    const int points = 4000;
    double step = std::log(high_hz / low_hz) / points;
    double sum = 0;
    for (int i = 0; i <= points; ++i) {
        double f = low_hz * std::exp(i * step);
        double weight = i == 0 || i == points ? 0.5 : 1.0;
        sum += weight * density(f) * f;
    }
    return sum * step;
}

// Golden-section search for the largest |H| between two frequencies
double largest_transfer_at(const LoopGain& loop, Form form, double low_hz, double high_hz) {
    double ratio = (std::sqrt(5.0) - 1) / 2;
    double a = std::log(low_hz), b = std::log(high_hz);
    for (int i = 0; i < 100; ++i) {
        double x1 = b - ratio * (b - a), x2 = a + ratio * (b - a);
        if (std::abs(transfer(loop, std::exp(x1), form)) >
            std::abs(transfer(loop, std::exp(x2), form)))
            b = x2;
        else
            a = x1;
    }
    return std::exp(0.5 * (a + b));
}

}

LoopGain loop_gain(const Params& params, int ratio, int band, int ta_gain, int icp, double vctrl,
                   bool ta_en) {
    double gain = ta_en ? params.ta_gain.at(ta_gain) : 1.0;
    double current = 0.5 * (params.icp_up(icp) + params.icp_dn(icp));
    return {gain * current, params.ring_slope(band, vctrl), ratio, params.fref_hz,
            params.r_ohm, params.c1_f, params.c2_f};
}

std::complex<double> filter_impedance(const LoopGain& loop, double freq_hz) {
    std::complex<double> s = 2 * pi * freq_hz * j;
    double c_sum = loop.c1_f + loop.c2_f;
    double tau = loop.r_ohm * loop.c1_f * loop.c2_f / c_sum;
    return (1.0 + s * loop.r_ohm * loop.c1_f) / (s * c_sum * (1.0 + s * tau));
}

std::complex<double> transfer(const LoopGain& loop, double freq_hz, Form form) {
    std::complex<double> s = 2 * pi * freq_hz * j;
    double carrier = loop.ratio * loop.fref_hz;
    double period = 1 / loop.fref_hz;
    std::complex<double> open;
    if (form == Form::continuous) {
        open = loop.ta_icp_a * loop.kvco_hz_per_v * filter_impedance(loop, freq_hz) /
               (double(loop.ratio) * s) * std::exp(-s * period / 2.0);
    } else {
        // ring time shift k periods after a unit charge: k T / (C1 + C2) plus the share
        // through R, C1 tau / (C2 (C1 + C2)) (1 - a^k), summed as z-transforms
        double c_sum = loop.c1_f + loop.c2_f;
        double tau = loop.r_ohm * loop.c1_f * loop.c2_f / c_sum;
        double a = std::exp(-period / tau);
        std::complex<double> delay = std::exp(-s * period);
        std::complex<double> ramp = period * delay / ((1.0 - delay) * (1.0 - delay));
        std::complex<double> settle = delay / (1.0 - delay) - a * delay / (1.0 - a * delay);
        open = loop.ta_icp_a * loop.kvco_hz_per_v / carrier *
               (ramp / c_sum + loop.c1_f * tau / (loop.c2_f * c_sum) * settle);
    }
    return open / (1.0 + open);
}

double bandwidth_hz(const LoopGain& loop, Form form) {
    // the highest frequency where |H| falls through -3 dB, found on a log grid and refined
    double low = 1e4, high = 0.5 * loop.fref_hz;
    auto above = [&](double f) { return std::abs(transfer(loop, f, form)) >= std::sqrt(0.5); };
    double crossing = 0;
    for (double f = low * 1.01; f <= high; f *= 1.01)
        if (above(f / 1.01) && !above(f))
            crossing = f;
    if (crossing == 0)
        return 0;
    double a = crossing / 1.01, b = crossing;
    for (int i = 0; i < 60; ++i) {
        double middle = std::sqrt(a * b);
        (above(middle) ? a : b) = middle;
    }
    return std::sqrt(a * b);
}

double peak_hz(const LoopGain& loop, Form form) {
    return largest_transfer_at(loop, form, 1e4, 0.5 * loop.fref_hz);
}

double peaking_db(const LoopGain& loop, Form form) {
    return std::max(0.0, 20 * std::log10(std::abs(transfer(loop, peak_hz(loop, form), form))));
}

JitterDensity jitter_density(const Params& params, const LoopGain& loop, double freq_hz) {
    double f = freq_hz;
    double carrier = loop.ratio * loop.fref_hz;
    double carrier_scale = 20 * std::log10(carrier / 800e6);
    double in_band = std::norm(transfer(loop, f));
    double out_band = std::norm(1.0 - transfer(loop, f));
    JitterDensity density;

    // ring, free-running phase noise scaled to the carrier, high-passed by the loop
    double phase = 2 * std::pow(10.0, (params.osc_noise(f) + carrier_scale) / 10);
    density.osc = phase / std::pow(2 * pi * carrier, 2) * out_band;

    // detector and pump, referred to the detector input
    density.det = params.det_noise_s2_per_hz * in_band;

    // filter resistor through C1 and C2 to vctrl, then the ring's gain
    double kelvin = params.temp_c + 273.15;
    double c_sum = loop.c1_f + loop.c2_f;
    double tau = loop.r_ohm * loop.c1_f * loop.c2_f / c_sum;
    double divider = std::norm(loop.c1_f / c_sum / (1.0 + 2 * pi * f * tau * j));
    double vctrl = 4 * boltzmann * kelvin * loop.r_ohm * divider;
    density.res = vctrl * std::pow(loop.kvco_hz_per_v / (2 * pi * f * carrier), 2) * out_band;

    // phase buffers after the loop
    density.phbuf = params.phbuf_noise_s2_per_hz;
    return density;
}

double phase_noise_dbc(const LoopGain& loop, double density_s2_per_hz) {
    double carrier = loop.ratio * loop.fref_hz;
    return 10 * std::log10(density_s2_per_hz * std::pow(2 * pi * carrier, 2) / 2);
}

std::vector<JitterTerm> random_jitter(const Params& params, const LoopGain& loop, double low_hz,
                                      double high_hz) {
    auto rms = [&](double JitterDensity::*source) {
        return std::sqrt(integrate(
            [&](double f) { return jitter_density(params, loop, f).*source; }, low_hz, high_hz));
    };
    return {{"osc", rms(&JitterDensity::osc)},
            {"det", rms(&JitterDensity::det)},
            {"res", rms(&JitterDensity::res)},
            {"phbuf", std::sqrt(params.phbuf_noise_s2_per_hz * (high_hz - low_hz))}};
}

double supply_jitter_pp(const Params& params, const LoopGain& loop, double freq_hz,
                        double amplitude_v) {
    std::complex<double> s = 2 * pi * freq_hz * j;
    std::complex<double> h = transfer(loop, freq_hz);

    // ring through the regulator: fractional frequency integrates to time
    double vreg = amplitude_v * params.ldo_rejection(freq_hz);
    std::complex<double> sensitivity =
        params.ring_kvreg_per_v + (params.ring_kvreg_fast_per_v - params.ring_kvreg_per_v) *
                                      s * params.ring_kvreg_tau_s /
                                      (1.0 + s * params.ring_kvreg_tau_s);
    double ring = std::abs(sensitivity * vreg / s * (1.0 - h));

    // raw-supply delays: reference and feedback through the loop, phase buffers direct
    double reference = std::abs(params.refbuf_delay_per_v * amplitude_v * h);
    double feedback = std::abs(params.div_delay_per_v * amplitude_v * h);
    double buffers = std::abs(params.phbuf_delay_per_v * amplitude_v);

    // The regulator table gives no phase, so the four terms are added in magnitude.
    return 2 * (ring + reference + feedback + buffers);
}

}
