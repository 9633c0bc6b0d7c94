// Parameter file: good, missing and garbled inputs
#include "params.h"
#include "test_check.h"

#include <dirent.h>

#include <algorithm>
#include <vector>

using namespace pll;

namespace {

const std::string cases = "tests/cases/";

std::string refusal(const std::string& path, Mode mode) {
    try {
        load_params(path, mode);
    } catch (const ParamError& error) {
        return error.what();
    }
    return "";
}

std::vector<std::string> case_files(const std::string& prefix) {
    std::vector<std::string> names;
    DIR* dir = opendir(cases.c_str());
    if (!dir)
        return names;
    while (dirent* entry = readdir(dir)) {
        std::string name = entry->d_name;
        if (name.rfind(prefix, 0) == 0 && name.size() > 4 && name.substr(name.size() - 4) == ".txt")
            names.push_back(name);
    }
    closedir(dir);
    std::sort(names.begin(), names.end());
    return names;
}

}

int main() {
    // the good file in every mode
    const std::string good = cases + "model_params_tt.txt";
    for (Mode mode : {Mode::figures, Mode::step, Mode::trim})
        check::that(refusal(good, mode).empty(), "tt test file loads");
    Params p = load_params(good, Mode::figures);
    check::near(p.r_ohm, 20e3, 0, "r_ohm read");
    check::near(p.icp_up_a.at(14), 15 * 1.25e-6, 1e-12, "icp_up_a code 15 read");
    check::near(p.ta_gain.at(7), 3 * std::pow(1.213, 7), 1e-3, "ta_gain code 7 read");
    check::that(p.tune_hz.size() == 32 && p.tune_hz[31].size() == p.tune_v.size(), "32 tuning rows");
    check::near(p.ring_hz(0, 0.9), 1100e6, 1e3, "band 0 at vmid");
    check::near(p.ring_hz(0, 0.8), 0.5 * (p.tune_hz[0][1] + p.tune_hz[0][2]), 1e-3,
                "tuning interpolated between points");
    check::that(p.ring_slope(0, 0.6) > p.ring_slope(0, 1.2), "tuning curve bends");
    check::near(p.ldo_rejection(3e6), 0.01, 1e-9, "psrr 40 dB at 3 MHz");

    // each missing or garbled file is refused, naming the key
    auto missing = case_files("model_params_missing_");
    auto garbled = case_files("model_params_bad_");
    check::that(missing.size() >= 3 && garbled.size() >= 5, "bad-input cases present");
    for (const auto& name : missing) {
        std::string key = name.substr(21, name.size() - 25);
        std::string message = refusal(cases + name, Mode::figures);
        check::that(message.find(key) != std::string::npos, name + " refused naming " + key +
                                                                 ": " + message);
    }
    for (const auto& name : garbled) {
        std::string rest = name.substr(17, name.size() - 21);
        std::string key = rest.find('_') == std::string::npos ? "" : rest.substr(rest.find('_') + 1);
        std::string message = refusal(cases + name, Mode::figures);
        check::that(!message.empty() && message.find(key) != std::string::npos,
                    name + " refused: " + message);
    }
    check::that(refusal(cases + "no_such_file.txt", Mode::figures).find("cannot open") !=
                    std::string::npos,
                "absent file refused");

    // what each mode needs
    check::that(refusal(cases + "model_params_missing_r_ohm.txt", Mode::trim).empty(),
                "calibration alone needs no filter");
    check::that(!refusal(cases + "model_params_missing_r_ohm.txt", Mode::step).empty(),
                "step needs the filter");
    check::that(refusal(cases + "model_params_missing_osc_pn.txt", Mode::step).empty(),
                "step needs no phase noise");
    check::that(!refusal(cases + "model_params_missing_tune_v.txt", Mode::trim).empty(),
                "calibration needs the tuning table");

    // the step needs only the band and codes it runs
    const std::string step = cases + "model_params_step_band6.txt";
    check::that(refusal(step, Mode::step).empty(), "step file loads: " + refusal(step, Mode::step));
    check::that(refusal(step, Mode::figures).find("div_release_cycles") != std::string::npos,
                "figures need the start-up keys");
    Params held = load_params(step, Mode::step);
    auto code_refusal = [&](int band, int gain, int icp) {
        try {
            held.require_codes(band, gain, icp);
        } catch (const ParamError& error) {
            return std::string(error.what());
        }
        return std::string();
    };
    check::that(code_refusal(6, 4, 8).empty(), "band 6, codes 4 and 8 present");
    check::near(held.ring_hz(6, 0.9), 855.419e6, 1e3, "band 6 at vmid");
    check::that(code_refusal(5, 4, 8).find("tune_hz: band 5 missing") != std::string::npos,
                "missing band refused");
    check::that(code_refusal(7, 4, 8).find("tune_hz: band 7") != std::string::npos,
                "missing band above refused");
    check::that(code_refusal(6, 3, 8).find("ta_gain: code 3") != std::string::npos,
                "unmeasured TA code refused");
    check::that(code_refusal(6, 4, 9).find("icp_up_a: code 9") != std::string::npos,
                "unmeasured pump code refused");
    check::that(code_refusal(6, 4, 7).find("icp_up_a: code 7") != std::string::npos,
                "unmeasured pump code below refused");
    return check::result();
}
