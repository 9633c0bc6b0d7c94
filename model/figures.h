// Loop figures from the event-driven model
#pragma once

#include "linear.h"
#include "loop.h"

#include <complex>
#include <functional>
#include <vector>

namespace pll {

// pll_ctrl registers
namespace reg {
constexpr int control = 0x0;
constexpr int ratio = 0x1;
constexpr int band = 0x2;
constexpr int ta_gain = 0x3;
constexpr int icp = 0x4;
constexpr int status = 0x7;
constexpr int count_low = 0x8;
constexpr int count_mid = 0xA;
constexpr int count_high = 0xC;
}

struct Calibration {
    int ratio = 0;
    bool done = false;
    bool failed = false;
    int fail_cause = 0;
    int band = 0;
    int ta_gain = 0;
    int icp = 0;
    int count_low = 0;
    int count_mid = 0;
    int count_high = 0;
    double release_s = 0; // reset release
    double done_s = 0;
};

// Called after every reference cycle of a traced run
using CycleObserver = std::function<void(const Loop&)>;

// Resets the logic, sets N and runs until calibration ends or max_cycles pass
Calibration calibrate(Loop& loop, int ratio, int max_cycles = 3000,
                      const CycleObserver& observe = {});

// Time from start_s until every later error stays within tolerance_s of the final error,
// which is the mean over the last final_window_s; negative if the run never settles
double settling_time(const std::vector<Comparison>& comparisons, double start_s,
                     double tolerance_s, double final_window_s, double* final_error_s);

struct LockRun {
    Calibration calibration;
    double lock_time_s = -1;
    double final_error_s = 0;
    bool locked = false;
};

// Calibration from reset and lock, over run_s from the reset release
LockRun lock_run(Loop& loop, int ratio, double run_s, const CycleObserver& observe = {});

// Jitter transfer at one modulation frequency of the reference phase, loop in lock
std::complex<double> measure_transfer(Loop& loop, double freq_hz, double amplitude_s,
                                      double settle_s, double window_s);

struct Bandwidth {
    double bandwidth_hz = 0;
    double peaking_db = 0;
    int measurements = 0;
};

// -3 dB frequency and peaking by reference modulation, started near the linear figures
Bandwidth measure_bandwidth(Loop& loop, const LoopGain& linear);

// Output peak-to-peak jitter for a sine on vdd, from the ring's phase on a 1 ns grid plus the
// phase buffer delay, loop in lock
double measure_supply_jitter(Loop& loop, double freq_hz, double amplitude_v, double settle_s,
                             double window_s);

struct StepResponse {
    double static_error_s = 0;
    std::vector<Comparison> comparisons; // from the first stepped reference edge on
};

// Holds the codes, settles in lock, then delays the reference by step_s
StepResponse step_response(Loop& loop, const Codes& codes, double step_s, double settle_s,
                           double record_s);

struct Pick {
    double value;
    size_t index;
};

Pick largest(const std::vector<double>& values);
Pick smallest(const std::vector<double>& values);

}
