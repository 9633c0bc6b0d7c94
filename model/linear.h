// Linear loop: transfer, bandwidth and the jitter sums
#pragma once

#include "params.h"

#include <complex>
#include <string>
#include <vector>

namespace pll {

struct LoopGain {
    double ta_icp_a;      // TA gain times mean pump current
    double kvco_hz_per_v; // local ring gain at the vctrl of lock
    int ratio;
    double fref_hz;
    double r_ohm;
    double c1_f;
    double c2_f;
};

LoopGain loop_gain(const Params& params, int ratio, int band, int ta_gain, int icp, double vctrl,
                   bool ta_en = true);

// Impedance of R, C1 and C2 seen by the pump
std::complex<double> filter_impedance(const LoopGain& loop, double freq_hz);

// Jitter transfer from reference to output. The continuous form carries the detector's
// half-period sampling delay; the sampled form takes the pump charge as an impulse at each
// comparison and the ring's response at the following feedback edges, exactly.
enum class Form { continuous, sampled };

std::complex<double> transfer(const LoopGain& loop, double freq_hz, Form form = Form::sampled);

double bandwidth_hz(const LoopGain& loop, Form form = Form::sampled);
double peak_hz(const LoopGain& loop, Form form = Form::sampled);
double peaking_db(const LoopGain& loop, Form form = Form::sampled);

struct JitterTerm {
    std::string name;
    double rms_s;
};

// Output timing noise by source at one offset, one-sided s^2/Hz, at the ring frequency
// ratio * fref
struct JitterDensity {
    double osc;
    double det;
    double res;
    double phbuf;
};

JitterDensity jitter_density(const Params& params, const LoopGain& loop, double freq_hz);

// Single-sideband phase noise in dBc/Hz of a timing noise density at the loop's carrier
double phase_noise_dbc(const LoopGain& loop, double density_s2_per_hz);

// Random jitter by source, integrated from low_hz to high_hz, at the ring frequency ratio * fref
std::vector<JitterTerm> random_jitter(const Params& params, const LoopGain& loop, double low_hz,
                                      double high_hz);

// Output peak-to-peak jitter for a sine of peak amplitude_v on vdd
double supply_jitter_pp(const Params& params, const LoopGain& loop, double freq_hz,
                        double amplitude_v);

}
