// pllmodel: figures of the strobe PLL loop from the event-driven model
#include "figures.h"
#include "linear.h"
#include "loop.h"
#include "params.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <string>

using namespace pll;

namespace {

void usage(FILE* out) {
    std::fprintf(out,
                 "usage: pllmodel PARAMS [--noise-out FILE] [--lock-out FILE]\n"
                 "       pllmodel PARAMS --trim-only --ratio N\n"
                 "       pllmodel PARAMS --step-ps PS --ratio N --band B --ta-gain G --icp C "
                 "--step-out FILE\n\n"
                 "With PARAMS alone the model prints lock time, bandwidth and peaking at every N,\n"
                 "deterministic jitter, and random jitter. Random jitter (rj_800_ps and every\n"
                 "rj_src_* line) is an estimate from block .noise and the ring's phase noise, each\n"
                 "source shaped by the sampled linear loop.\n"
                 "--noise-out writes the output phase noise by source at N = 16, an estimate, as\n"
                 "'offset_hz total osc det res phbuf' in dBc/Hz from 10 kHz to 25 MHz.\n"
                 "--lock-out writes the lock from reset at N = 16 as 'time_s ring_hz\n"
                 "phase_error_s band ta_gain icp state locked' after every reference cycle from\n"
                 "the reset release; the phase error is '-' in a cycle without a comparison.\n"
                 "--trim-only runs the calibration alone and prints codes and counts.\n"
                 "--step-ps holds the codes, starts in lock, delays the reference by PS and\n"
                 "writes 'time_s error_s' at every comparison from the step on. It needs\n"
                 "tune_hz of band B alone, and of icp_up_a, icp_dn_a and ta_gain only codes C\n"
                 "and G; a code not measured is written '-'.\n");
    const std::pair<const char*, Mode> modes[] = {
        {"figures", Mode::figures}, {"--step-ps", Mode::step}, {"--trim-only", Mode::trim}};
    for (const auto& [name, mode] : modes) {
        std::fprintf(out, "\nkeys for %s:", name);
        int column = 0;
        for (const auto& key : required_keys(mode)) {
            if (column++ % 6 == 0)
                std::fprintf(out, "\n ");
            std::fprintf(out, " %s", key.c_str());
        }
        std::fprintf(out, "\n");
    }
}

void print(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

std::string suffix(int ratio) { return "_n" + std::to_string(ratio); }

void print_calibration(const Calibration& cal) {
    std::string n = suffix(cal.ratio);
    print("trim_band" + n, cal.band);
    print("trim_ta_gain" + n, cal.ta_gain);
    print("trim_icp" + n, cal.icp);
    print("count_lo" + n, cal.count_low);
    print("count_mid" + n, cal.count_mid);
    print("count_hi" + n, cal.count_high);
}

void require_calibrated(const Calibration& cal) {
    if (!cal.done)
        throw std::runtime_error("calibration at N = " + std::to_string(cal.ratio) +
                                 (cal.failed ? " failed, cause " + std::to_string(cal.fail_cause)
                                             : std::string(" did not finish")));
}

int run_trim(const Params& params, int ratio) {
    Loop loop(params);
    Calibration cal = calibrate(loop, ratio);
    print_calibration(cal);
    print("cal_time" + suffix(ratio) + "_us", (cal.done_s - cal.release_s) * 1e6);
    print("cal_fail" + suffix(ratio), cal.failed);
    require_calibrated(cal);
    return 0;
}

std::ofstream open_output(const std::string& path) {
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write " + path);
    return out;
}

void close_output(std::ofstream& out, const std::string& path) {
    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

int run_step(const Params& params, const std::map<std::string, double>& options,
                  const std::string& out_path) {
    Loop loop(params);
    Codes codes;
    codes.ratio = static_cast<int>(options.at("--ratio"));
    codes.band = static_cast<int>(options.at("--band"));
    codes.ta_gain = static_cast<int>(options.at("--ta-gain"));
    codes.icp = static_cast<int>(options.at("--icp"));
    params.require_codes(codes.band, codes.ta_gain, codes.icp);
    StepResponse response =
        step_response(loop, codes, options.at("--step-ps") * 1e-12, 10e-6, 4e-6);

    std::ofstream out = open_output(out_path);
    const auto& comparisons = response.comparisons;
    double start = comparisons.front().ref_s;
    char line[64];
    for (const auto& c : comparisons) {
        std::snprintf(line, sizeof line, "%.6e %.6e\n", c.ref_s - start, c.error());
        out << line;
    }
    close_output(out, out_path);

    double final_error = 0;
    double settle = settling_time(comparisons, start, 1e-12, 0.5e-6, &final_error);
    print("step_ps", options.at("--step-ps"));
    print("static_error_ps", response.static_error_s * 1e12);
    print("first_error_ps", comparisons.front().error() * 1e12);
    print("final_error_ps", final_error * 1e12);
    print("settle_1ps_us", settle * 1e6);
    LoopGain linear = loop_gain(params, codes.ratio, codes.band, codes.ta_gain, codes.icp,
                                loop.c1_voltage());
    print("bw_linear_mhz", bandwidth_hz(linear) * 1e-6);
    print("bw_continuous_mhz", bandwidth_hz(linear, Form::continuous) * 1e-6);
    return 0;
}

struct TraceRow {
    double time_s;
    double ring_hz;
    double error_s;
    Control control;
    const char* state;
};

// one row per reference cycle, the error of the comparison made in that cycle if any
CycleObserver trace_into(std::vector<TraceRow>& rows) {
    return [&rows, seen = size_t(0)](const Loop& loop) mutable {
        const auto& comparisons = loop.comparisons();
        double error = comparisons.size() > seen ? comparisons.back().error() : std::nan("");
        seen = comparisons.size();
        rows.push_back({loop.time(), loop.ring_hz(), error, loop.control(), loop.state()});
    };
}

void write_lock_trace(const std::vector<TraceRow>& rows, double release_s, const std::string& path) {
    std::ofstream out = open_output(path);
    out << "# time_s ring_hz phase_error_s band ta_gain icp state locked\n";
    char line[160];
    for (const auto& row : rows) {
        char error[32] = "-";
        if (!std::isnan(row.error_s))
            std::snprintf(error, sizeof error, "%.6e", row.error_s);
        std::snprintf(line, sizeof line, "%.6e %.6e %s %d %d %d %s %d\n", row.time_s - release_s,
                      row.ring_hz, error, row.control.band, row.control.ta_gain, row.control.icp,
                      row.state, row.control.locked);
        out << line;
    }
    close_output(out, path);
}

void write_noise(const Params& params, const LoopGain& gain, const std::string& path) {
    std::ofstream out = open_output(path);
    out << "# offset_hz total osc det res phbuf, dBc/Hz\n";
    char line[160];
    for (int k = 0; k <= 80; ++k) {
        double f = 10e3 * std::pow(2500.0, k / 80.0);
        JitterDensity d = jitter_density(params, gain, f);
        double total = d.osc + d.det + d.res + d.phbuf;
        std::snprintf(line, sizeof line, "%.6e %.3f %.3f %.3f %.3f %.3f\n", f,
                      phase_noise_dbc(gain, total), phase_noise_dbc(gain, d.osc),
                      phase_noise_dbc(gain, d.det), phase_noise_dbc(gain, d.res),
                      phase_noise_dbc(gain, d.phbuf));
        out << line;
    }
    close_output(out, path);
}

int run_figures(const Params& params, const std::string& noise_out, const std::string& lock_out) {
    std::vector<double> lock_times, bandwidths, peakings, linear_bandwidths, linear_peakings;
    std::vector<double> continuous_bandwidths;
    const double sweep_mhz[] = {1, 2, 3, 5, 7, 10, 14, 20};
    std::vector<double> event_ripple;
    std::map<int, LoopGain> gains;

    for (int ratio = 8; ratio <= 16; ++ratio) {
        std::string n = suffix(ratio);
        Loop loop(params);
        std::vector<TraceRow> trace;
        bool traced = ratio == 16 && !lock_out.empty();
        LockRun run = lock_run(loop, ratio, 80e-6, traced ? trace_into(trace) : CycleObserver());
        require_calibrated(run.calibration);
        if (traced)
            write_lock_trace(trace, run.calibration.release_s, lock_out);
        if (ratio % 4 == 0)
            print_calibration(run.calibration);
        if (run.lock_time_s < 0 || !run.locked)
            throw std::runtime_error("no lock within 80 us at N = " + std::to_string(ratio));
        if (ratio % 4 == 0) {
            lock_times.push_back(run.lock_time_s);
            print("lock_time" + n + "_us", run.lock_time_s * 1e6);
            print("static_error" + n + "_ps", run.final_error_s * 1e12);
        }

        const auto& cal = run.calibration;
        LoopGain linear = loop_gain(params, ratio, cal.band, cal.ta_gain, cal.icp, loop.c1_voltage());
        gains[ratio] = linear;
        Bandwidth measured = measure_bandwidth(loop, linear);
        bandwidths.push_back(measured.bandwidth_hz);
        peakings.push_back(measured.peaking_db);
        linear_bandwidths.push_back(bandwidth_hz(linear));
        linear_peakings.push_back(peaking_db(linear));
        continuous_bandwidths.push_back(bandwidth_hz(linear, Form::continuous));
        print("vctrl" + n + "_v", loop.c1_voltage());
        print("bw" + n + "_mhz", measured.bandwidth_hz * 1e-6);
        print("bw_linear" + n + "_mhz", linear_bandwidths.back() * 1e-6);
        print("bw_continuous" + n + "_mhz", continuous_bandwidths.back() * 1e-6);
        print("peaking" + n + "_db", measured.peaking_db);
        print("peaking_linear" + n + "_db", linear_peakings.back());

        // time-domain check of the supply path, regulator phase taken as zero
        if (ratio == 16)
            for (double f : sweep_mhz)
                event_ripple.push_back(measure_supply_jitter(loop, f * 1e6, 20e-3, 5e-6, 2e-6));
    }

    // random jitter at 800 MHz, an estimate
    if (!noise_out.empty())
        write_noise(params, gains.at(16), noise_out);
    auto terms = random_jitter(params, gains.at(16), 10e3, 25e6);
    double total = 0;
    for (const auto& term : terms) {
        total += term.rms_s * term.rms_s;
        print("rj_src_" + term.name + "_ps", term.rms_s * 1e12);
    }

    // deterministic jitter, worst frequency and N, the four paths added in magnitude
    std::vector<double> ripple;
    for (double f : sweep_mhz) {
        std::vector<double> over_ratio;
        for (const auto& [ratio, gain] : gains)
            over_ratio.push_back(supply_jitter_pp(params, gain, f * 1e6, 20e-3));
        ripple.push_back(largest(over_ratio).value);
        print("dj_pp_" + std::to_string(static_cast<int>(f)) + "mhz_ps", ripple.back() * 1e12);
    }
    Pick dj = largest(ripple);

    print("lock_time_us", largest(lock_times).value * 1e6);
    print("bw_min_mhz", smallest(bandwidths).value * 1e-6);
    print("bw_max_mhz", largest(bandwidths).value * 1e-6);
    print("bw_linear_min_mhz", smallest(linear_bandwidths).value * 1e-6);
    print("bw_linear_max_mhz", largest(linear_bandwidths).value * 1e-6);
    print("bw_continuous_min_mhz", smallest(continuous_bandwidths).value * 1e-6);
    print("bw_continuous_max_mhz", largest(continuous_bandwidths).value * 1e-6);
    print("rj_800_ps", std::sqrt(total) * 1e12);
    print("dj_pp_ps", dj.value * 1e12);
    print("dj_worst_mhz", sweep_mhz[dj.index]);
    print("dj_event_n16_pp_ps", largest(event_ripple).value * 1e12);
    print("peaking_db", largest(peakings).value);
    print("peaking_linear_db", largest(linear_peakings).value);
    return 0;
}

bool parse_number(const char* text, double& value) {
    char* end = nullptr;
    value = std::strtod(text, &end);
    return *text != '\0' && *end == '\0';
}

}

int main(int argc, char** argv) {
    if (argc < 2 || std::strcmp(argv[1], "--help") == 0 || std::strcmp(argv[1], "-h") == 0) {
        usage(argc < 2 ? stderr : stdout);
        return argc < 2 ? 2 : 0;
    }

    // options
    std::string params_path = argv[1];
    std::map<std::string, double> options;
    std::string step_out, noise_out, lock_out;
    bool trim = false;
    for (int i = 2; i < argc; ++i) {
        std::string option = argv[i];
        double value = 0;
        if (option == "--trim-only") {
            trim = true;
        } else if (option == "--step-out" && i + 1 < argc) {
            step_out = argv[++i];
        } else if (option == "--noise-out" && i + 1 < argc) {
            noise_out = argv[++i];
        } else if (option == "--lock-out" && i + 1 < argc) {
            lock_out = argv[++i];
        } else if ((option == "--step-ps" || option == "--ratio" || option == "--band" ||
                    option == "--ta-gain" || option == "--icp") &&
                   i + 1 < argc && parse_number(argv[i + 1], value)) {
            options[option] = value;
            ++i;
        } else {
            std::fprintf(stderr, "pllmodel: bad option or value: %s\n", option.c_str());
            usage(stderr);
            return 2;
        }
    }
    bool step = options.count("--step-ps") != 0;
    if (trim && step) {
        std::fprintf(stderr, "pllmodel: --trim-only and --step-ps exclude each other\n");
        return 2;
    }
    if ((trim || step) && !(noise_out.empty() && lock_out.empty())) {
        std::fprintf(stderr, "pllmodel: --noise-out and --lock-out go with PARAMS alone\n");
        return 2;
    }
    if (trim && !options.count("--ratio")) {
        std::fprintf(stderr, "pllmodel: --trim-only needs --ratio\n");
        return 2;
    }
    if (step) {
        for (const char* needed : {"--ratio", "--band", "--ta-gain", "--icp"})
            if (!options.count(needed)) {
                std::fprintf(stderr, "pllmodel: --step-ps needs %s\n", needed);
                return 2;
            }
        if (step_out.empty()) {
            std::fprintf(stderr, "pllmodel: --step-ps needs --step-out\n");
            return 2;
        }
    }
    const std::map<std::string, std::pair<int, int>> ranges = {
        {"--ratio", {8, 16}}, {"--band", {0, 31}}, {"--ta-gain", {0, 7}}, {"--icp", {1, 15}}};
    for (const auto& [option, range] : ranges) {
        if (!options.count(option))
            continue;
        double value = options[option];
        if (value != std::floor(value) || value < range.first || value > range.second) {
            std::fprintf(stderr, "pllmodel: %s must be a whole number from %d to %d\n",
                         option.c_str(), range.first, range.second);
            return 2;
        }
    }

    try {
        Mode mode = trim ? Mode::trim : step ? Mode::step : Mode::figures;
        Params params = load_params(params_path, mode);
        if (trim)
            return run_trim(params, static_cast<int>(options["--ratio"]));
        if (step)
            return run_step(params, options, step_out);
        return run_figures(params, noise_out, lock_out);
    } catch (const ParamError& error) {
        std::fprintf(stderr, "pllmodel: %s\n", error.what());
        return 3;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pllmodel: %s\n", error.what());
        return 1;
    }
}
