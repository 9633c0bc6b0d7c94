// Loop model parameters, one corner
#pragma once

#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace pll {

constexpr int band_count = 32;
constexpr int icp_codes = 15;
constexpr int ta_gain_codes = 8;

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Which keys a run needs: every figure, the phase step, or the calibration alone.
enum class Mode { figures, step, trim };

struct Params {
    std::string corner;
    double temp_c = 0;
    double fref_hz = 0;
    double r_ohm = 0;
    double c1_f = 0;
    double c2_f = 0;
    double vlo_v = 0;
    double vmid_v = 0;
    double vhi_v = 0;
    std::vector<double> icp_up_a;
    std::vector<double> icp_dn_a;
    std::vector<double> ta_gain;
    double ta_offset_s = 0;
    double ta_linear_s = 0;
    double ta_large_slope = 0;
    double pfd_reset_s = 0;
    std::vector<double> tune_v;
    std::vector<std::vector<double>> tune_hz;
    double div_delay_s = 0;
    double div_release_cycles = 0;
    double bias_ready_s = 0;
    double vreg_ready_s = 0;
    double ring_start_s = 0;
    double preset_settle_s = 0;
    double ring_kvreg_per_v = 0;
    double ring_kvreg_fast_per_v = 0;
    double ring_kvreg_tau_s = 0;
    std::vector<std::pair<double, double>> ldo_psrr;
    double div_delay_per_v = 0;
    double refbuf_delay_per_v = 0;
    double phbuf_delay_per_v = 0;
    std::vector<std::pair<double, double>> osc_pn;
    double det_noise_s2_per_hz = 0;
    double phbuf_noise_s2_per_hz = 0;

    // The step mode may leave other bands and codes out; this refuses those it runs.
    void require_codes(int band, int ta_gain_code, int icp_code) const;

    // Ring frequency of a band at vctrl, linear between tuning points and beyond the ends
    double ring_hz(int band, double vctrl) const;
    double ring_slope(int band, double vctrl) const;
    double icp_up(int code) const;
    double icp_dn(int code) const;
    double ldo_rejection(double freq_hz) const;
    double osc_noise(double offset_hz) const;
};

Params load_params(const std::string& path, Mode mode);
std::vector<std::string> required_keys(Mode mode);

}
