// Linear loop, jitter sums and worst-case picks: known answers
#include "figures.h"
#include "linear.h"
#include "test_check.h"

using namespace pll;

namespace {

constexpr double pi = 3.14159265358979323846;

Params tt() { return load_params("tests/cases/model_params_tt.txt", Mode::figures); }

LoopGain design_point(double ta_icp_a) {
    return {ta_icp_a, 120e6, 16, 50e6, 20e3, 32e-12, 0.7e-12};
}

}

int main() {
    // the design point: 77 uA gives 2.8 MHz and 0.93 dB, 90 uA gives 3.44 MHz
    check::near(bandwidth_hz(design_point(77e-6), Form::continuous), 2.79e6, 0.03e6,
                "continuous bandwidth at 77 uA");
    check::near(peaking_db(design_point(77e-6), Form::continuous), 0.93, 0.03,
                "continuous peaking at 77 uA");
    check::near(bandwidth_hz(design_point(90e-6), Form::continuous), 3.40e6, 0.05e6,
                "continuous bandwidth at 90 uA");

    // the sampled loop meets the continuous one where the loop is slow
    LoopGain slow = design_point(5e-6);
    check::near(bandwidth_hz(slow), bandwidth_hz(slow, Form::continuous),
                0.02 * bandwidth_hz(slow, Form::continuous), "sampled and continuous agree when slow");
    check::near(std::abs(transfer(slow, 1e3)), 1.0, 1e-3, "unity transfer far inside the loop");

    // random jitter: flat ring noise through a loop too slow to act
    Params flat = tt();
    flat.osc_pn = {{1e3, -110}, {1e9, -110}};
    flat.det_noise_s2_per_hz = 0;
    flat.phbuf_noise_s2_per_hz = 1e-30;
    LoopGain idle = design_point(1e-12);
    auto terms = random_jitter(flat, idle, 10e3, 25e6);
    double ring = std::sqrt(2e-11 * (25e6 - 10e3)) / (2 * pi * 800e6);
    check::near(terms[0].rms_s, ring, 0.01 * ring, "ring noise integrated");
    check::near(terms[3].rms_s, std::sqrt(1e-30 * (25e6 - 10e3)), 1e-18, "buffer noise integrated");

    // detector noise passes inside the loop bandwidth only
    flat.det_noise_s2_per_hz = 1e-30;
    LoopGain wide = design_point(77e-6);
    double detector = random_jitter(flat, wide, 10e3, 25e6)[1].rms_s;
    double in_band = std::sqrt(1e-30 * bandwidth_hz(wide));
    check::that(detector > 0.8 * in_band && detector < 1.6 * in_band, "detector noise over the bandwidth");

    // phase noise spectra: flat ring noise comes back as its own level with no loop action
    JitterDensity open_ring = jitter_density(flat, idle, 1e6);
    check::near(phase_noise_dbc(idle, open_ring.osc), -110, 0.01, "ring level without the loop");

    // well inside the loop the ring is cut by the open-loop gain, at 10 kHz by about 73 dB
    double omega = 2 * pi * 10e3;
    double open_gain = 77e-6 * 120e6 * std::hypot(1.0, omega * 20e3 * 32e-12) /
                       (16 * omega * omega * 32.7e-12);
    double inside = phase_noise_dbc(wide, jitter_density(flat, wide, 10e3).osc);
    check::near(inside, -110 - 20 * std::log10(open_gain), 0.2, "ring cut inside the loop");

    // well outside the loop the ring passes, and the detector is cut
    JitterDensity outside = jitter_density(flat, wide, 20e6);
    check::near(phase_noise_dbc(wide, outside.osc), -110, 1.0, "ring passes outside the loop");
    double detector_level = 10 * std::log10(1e-30 * std::pow(2 * pi * 800e6, 2) / 2);
    check::near(phase_noise_dbc(wide, jitter_density(flat, wide, 10e3).det), detector_level, 0.05,
                "detector passes inside the loop");
    check::that(phase_noise_dbc(wide, outside.det) < detector_level - 15,
                "detector cut outside the loop");

    // resistor noise: 4kTR through C1/(C1+C2) and the ring, slow loop, one decade at 1 to 10 MHz
    Params resistor = flat;
    resistor.temp_c = 27;
    double kelvin = 300.15, share = 32.0 / 32.7;
    double expected_res = 0;
    for (int i = 0; i < 100000; ++i) {
        double f = 1e6 + (i + 0.5) * 90;
        double tau = 20e3 * 32e-12 * 0.7e-12 / 32.7e-12;
        double density = 4 * 1.380649e-23 * kelvin * 20e3 * share * share /
                         (1 + std::pow(2 * pi * f * tau, 2)) *
                         std::pow(120e6 / (2 * pi * f * 800e6), 2);
        expected_res += density * 90;
    }
    double res = random_jitter(resistor, idle, 1e6, 10e6)[2].rms_s;
    check::near(res, std::sqrt(expected_res), 0.01 * std::sqrt(expected_res), "resistor noise");

    // supply: ring term through 40 dB with no loop action, then a direct buffer delay
    Params supply = tt();
    supply.ldo_psrr = {{1e5, 40}, {1e8, 40}};
    supply.ring_kvreg_per_v = 0.3;
    supply.ring_kvreg_fast_per_v = 0.3;
    supply.refbuf_delay_per_v = supply.div_delay_per_v = supply.phbuf_delay_per_v = 0;
    double ring_pp = 2 * 0.3 * 0.02 * 0.01 / (2 * pi * 1e6);
    check::near(supply_jitter_pp(supply, idle, 1e6, 0.02), ring_pp, 0.01 * ring_pp,
                "ring term of supply jitter");
    supply.ring_kvreg_fast_per_v = 0.6;
    supply.ring_kvreg_tau_s = 5e-9;
    check::that(supply_jitter_pp(supply, idle, 20e6, 0.02) >
                    1.2 * 2 * 0.3 * 0.02 * 0.01 / (2 * pi * 20e6),
                "fast vreg sensitivity raises 20 MHz jitter");
    supply.ring_kvreg_per_v = supply.ring_kvreg_fast_per_v = 0;
    supply.phbuf_delay_per_v = -150e-12;
    check::near(supply_jitter_pp(supply, idle, 5e6, 0.02), 6e-12, 1e-15, "buffer delay term");

    // worst-case picks with unequal values in both orders
    check::near(largest({1.0, 3.0, 2.0}).value, 3.0, 0, "largest, middle");
    check::near(largest({3.0, 1.0, 2.0}).value, 3.0, 0, "largest, first");
    check::near(largest({1.0, 2.0, 3.0}).value, 3.0, 0, "largest, last");
    check::near(smallest({2.0, 1.0, 3.0}).value, 1.0, 0, "smallest, middle");
    check::near(smallest({1.0, 3.0, 2.0}).value, 1.0, 0, "smallest, first");
    check::near(smallest({3.0, 2.0, 1.0}).value, 1.0, 0, "smallest, last");
    check::that(largest({1.0, 3.0}).index == 1 && largest({3.0, 1.0}).index == 0, "largest index");
    check::that(smallest({1.0, 3.0}).index == 0 && smallest({3.0, 1.0}).index == 1, "smallest index");

    // settling: the last excursion sets the time, and a run that ends outside never settles
    std::vector<Comparison> trace;
    for (int k = 0; k < 400; ++k)
        trace.push_back({k * 20e-9, k * 20e-9 + (k < 100 ? 100e-12 : k == 150 ? 30e-12 : 0)});
    check::near(settling_time(trace, 0, 20e-12, 2e-6, nullptr), 151 * 20e-9, 1e-15,
                "settling after the last excursion");
    trace.back().fb_s += 50e-12;
    check::that(settling_time(trace, 0, 20e-12, 0.1e-6, nullptr) < 0, "unsettled run refused");
    return check::result();
}
