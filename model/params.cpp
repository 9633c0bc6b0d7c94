// Parameter file reader and the tables it holds
#include "params.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace pll {

namespace {

const std::vector<std::string> all_keys = {
    "corner", "temp_c", "fref_hz", "r_ohm", "c1_f", "c2_f", "vlo_v", "vmid_v", "vhi_v",
    "icp_up_a", "icp_dn_a", "ta_gain", "ta_offset_s", "ta_linear_s", "ta_large_slope",
    "pfd_reset_s", "tune_v", "tune_hz", "div_delay_s", "div_release_cycles", "bias_ready_s",
    "vreg_ready_s", "ring_start_s", "preset_settle_s", "ring_kvreg_per_v",
    "ring_kvreg_fast_per_v", "ring_kvreg_tau_s", "ldo_psrr", "div_delay_per_v",
    "refbuf_delay_per_v", "phbuf_delay_per_v", "osc_pn", "det_noise_s2_per_hz",
    "phbuf_noise_s2_per_hz"};

const std::set<std::string> trim_keys = {
    "fref_hz", "vlo_v", "vmid_v", "vhi_v", "tune_v", "tune_hz", "div_release_cycles",
    "bias_ready_s", "vreg_ready_s", "ring_start_s", "preset_settle_s"};

// The step starts in lock with the codes held, so it reads no start-up time.
const std::set<std::string> step_exempt = {
    "div_release_cycles", "bias_ready_s", "vreg_ready_s", "ring_start_s", "preset_settle_s",
    "ring_kvreg_per_v", "ring_kvreg_fast_per_v", "ring_kvreg_tau_s", "ldo_psrr",
    "div_delay_per_v", "refbuf_delay_per_v", "phbuf_delay_per_v", "osc_pn",
    "det_noise_s2_per_hz", "phbuf_noise_s2_per_hz"};

struct Entry {
    std::vector<std::string> values;
    int line = 0;
};

class Reader {
public:
    Reader(std::string path, std::map<std::string, Entry> entries)
        : path_(std::move(path)), entries_(std::move(entries)) {}

    [[noreturn]] void fail(const std::string& key, const std::string& what) const {
        auto found = entries_.find(key);
        std::string where = path_;
        if (found != entries_.end())
            where += ":" + std::to_string(found->second.line);
        throw ParamError(where + ": " + key + ": " + what);
    }

    bool has(const std::string& key) const { return entries_.count(key) != 0; }

    const std::vector<std::string>& values(const std::string& key, size_t least) const {
        const auto& values = entries_.at(key).values;
        if (values.size() < least)
            fail(key, "needs " + std::to_string(least) + " values, has " +
                          std::to_string(values.size()));
        return values;
    }

    double number(const std::string& key, const std::string& text) const {
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (text.empty() || *end != '\0' || !std::isfinite(value))
            fail(key, "'" + text + "' is not a number");
        return value;
    }

    double scalar(const std::string& key) const {
        const auto& values = this->values(key, 1);
        if (values.size() != 1)
            fail(key, "takes one value, has " + std::to_string(values.size()));
        return number(key, values[0]);
    }

    // A '-' marks a code not measured, allowed only where the mode reads single codes.
    std::vector<double> list(const std::string& key, size_t count, bool gaps = false) const {
        const auto& values = this->values(key, count);
        if (values.size() != count)
            fail(key, "takes " + std::to_string(count) + " values, has " +
                          std::to_string(values.size()));
        std::vector<double> numbers;
        for (const auto& text : values) {
            if (gaps && text == "-")
                numbers.push_back(std::nan(""));
            else
                numbers.push_back(number(key, text));
        }
        return numbers;
    }

    std::vector<double> open_list(const std::string& key, size_t least) const {
        std::vector<double> numbers;
        for (const auto& text : values(key, least))
            numbers.push_back(number(key, text));
        return numbers;
    }

    std::vector<std::pair<double, double>> pairs(const std::string& key) const {
        auto numbers = open_list(key, 4);
        if (numbers.size() % 2)
            fail(key, "needs (frequency, value) pairs, has an odd count");
        std::vector<std::pair<double, double>> table;
        for (size_t i = 0; i < numbers.size(); i += 2) {
            if (numbers[i] <= 0 || (!table.empty() && numbers[i] <= table.back().first))
                fail(key, "frequencies must be positive and ascending");
            table.emplace_back(numbers[i], numbers[i + 1]);
        }
        return table;
    }

private:
    std::string path_;
    std::map<std::string, Entry> entries_;
};

void positive(const Reader& reader, const std::string& key, double value) {
    if (!(value > 0))
        reader.fail(key, "must be positive");
}

void not_negative(const Reader& reader, const std::string& key, double value) {
    if (value < 0)
        reader.fail(key, "must not be negative");
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at,
                   double* slope) {
    size_t i = 1;
    while (i + 1 < x.size() && at > x[i])
        ++i;
    double gradient = (y[i] - y[i - 1]) / (x[i] - x[i - 1]);
    if (slope)
        *slope = gradient;
    return y[i - 1] + gradient * (at - x[i - 1]);
}

double log_interpolate(const std::vector<std::pair<double, double>>& table, double freq) {
    if (freq <= table.front().first)
        return table.front().second;
    if (freq >= table.back().first)
        return table.back().second;
    size_t i = 1;
    while (table[i].first < freq)
        ++i;
    double share = std::log(freq / table[i - 1].first) / std::log(table[i].first / table[i - 1].first);
    return table[i - 1].second + share * (table[i].second - table[i - 1].second);
}

}

std::vector<std::string> required_keys(Mode mode) {
    std::vector<std::string> keys;
    for (const auto& key : all_keys) {
        if (mode == Mode::trim && !trim_keys.count(key))
            continue;
        if (mode == Mode::step && step_exempt.count(key))
            continue;
        keys.push_back(key);
    }
    return keys;
}

Params load_params(const std::string& path, Mode mode) {
    std::ifstream file(path);
    if (!file)
        throw ParamError(path + ": cannot open the parameter file");

    // split into entries
    std::map<std::string, Entry> entries;
    std::map<int, Entry> band_lines;
    std::string text;
    int line = 0;
    while (std::getline(file, text)) {
        ++line;
        text = text.substr(0, text.find('#'));
        std::istringstream words(text);
        std::string key;
        if (!(words >> key))
            continue;
        Entry entry{{}, line};
        for (std::string word; words >> word;)
            entry.values.push_back(word);
        if (std::find(all_keys.begin(), all_keys.end(), key) == all_keys.end())
            throw ParamError(path + ":" + std::to_string(line) + ": " + key + ": unknown key");
        if (key == "tune_hz") {
            char* end = nullptr;
            long band = entry.values.empty() ? -1 : std::strtol(entry.values[0].c_str(), &end, 10);
            if (band < 0 || band >= band_count || *end != '\0')
                throw ParamError(path + ":" + std::to_string(line) +
                                 ": tune_hz: band must be 0 to 31");
            if (band_lines.count(band))
                throw ParamError(path + ":" + std::to_string(line) + ": tune_hz: band " +
                                 std::to_string(band) + " repeated");
            entry.values.erase(entry.values.begin());
            band_lines[band] = entry;
            if (!entries.count(key))
                entries[key] = Entry{{"bands"}, line};
            continue;
        }
        if (entries.count(key))
            throw ParamError(path + ":" + std::to_string(line) + ": " + key + ": repeated");
        entries[key] = entry;
    }

    Reader reader(path, entries);
    for (const auto& key : required_keys(mode))
        if (!reader.has(key))
            throw ParamError(path + ": " + key + ": missing");

    // scalars and lists
    Params p;
    auto scalar = [&](const std::string& key, double& target) {
        if (reader.has(key))
            target = reader.scalar(key);
    };
    if (reader.has("corner")) {
        const auto& values = reader.values("corner", 1);
        if (values.size() != 1)
            reader.fail("corner", "takes one name");
        p.corner = values[0];
    }
    scalar("temp_c", p.temp_c);
    scalar("fref_hz", p.fref_hz);
    scalar("r_ohm", p.r_ohm);
    scalar("c1_f", p.c1_f);
    scalar("c2_f", p.c2_f);
    scalar("vlo_v", p.vlo_v);
    scalar("vmid_v", p.vmid_v);
    scalar("vhi_v", p.vhi_v);
    scalar("ta_offset_s", p.ta_offset_s);
    scalar("ta_linear_s", p.ta_linear_s);
    scalar("ta_large_slope", p.ta_large_slope);
    scalar("pfd_reset_s", p.pfd_reset_s);
    scalar("div_delay_s", p.div_delay_s);
    scalar("div_release_cycles", p.div_release_cycles);
    scalar("bias_ready_s", p.bias_ready_s);
    scalar("vreg_ready_s", p.vreg_ready_s);
    scalar("ring_start_s", p.ring_start_s);
    scalar("preset_settle_s", p.preset_settle_s);
    scalar("ring_kvreg_per_v", p.ring_kvreg_per_v);
    scalar("ring_kvreg_fast_per_v", p.ring_kvreg_fast_per_v);
    scalar("ring_kvreg_tau_s", p.ring_kvreg_tau_s);
    scalar("div_delay_per_v", p.div_delay_per_v);
    scalar("refbuf_delay_per_v", p.refbuf_delay_per_v);
    scalar("phbuf_delay_per_v", p.phbuf_delay_per_v);
    scalar("det_noise_s2_per_hz", p.det_noise_s2_per_hz);
    scalar("phbuf_noise_s2_per_hz", p.phbuf_noise_s2_per_hz);
    bool gaps = mode == Mode::step;
    if (reader.has("icp_up_a"))
        p.icp_up_a = reader.list("icp_up_a", icp_codes, gaps);
    if (reader.has("icp_dn_a"))
        p.icp_dn_a = reader.list("icp_dn_a", icp_codes, gaps);
    if (reader.has("ta_gain"))
        p.ta_gain = reader.list("ta_gain", ta_gain_codes, gaps);
    if (reader.has("ldo_psrr"))
        p.ldo_psrr = reader.pairs("ldo_psrr");
    if (reader.has("osc_pn"))
        p.osc_pn = reader.pairs("osc_pn");

    // tuning table
    if (reader.has("tune_v")) {
        p.tune_v = reader.open_list("tune_v", 5);
        for (size_t i = 1; i < p.tune_v.size(); ++i)
            if (p.tune_v[i] <= p.tune_v[i - 1])
                reader.fail("tune_v", "points must ascend");
    }
    if (reader.has("tune_hz")) {
        if (p.tune_v.empty())
            reader.fail("tune_hz", "needs tune_v");
        p.tune_hz.resize(band_count);
        for (int band = 0; band < band_count; ++band) {
            if (!band_lines.count(band)) {
                if (gaps)
                    continue;
                throw ParamError(path + ": tune_hz: band " + std::to_string(band) + " missing");
            }
            const auto& entry = band_lines[band];
            std::string key = "tune_hz " + std::to_string(band);
            std::string where = path + ":" + std::to_string(entry.line) + ": " + key;
            if (entry.values.size() != p.tune_v.size())
                throw ParamError(where + ": takes " + std::to_string(p.tune_v.size()) +
                                 " values, has " + std::to_string(entry.values.size()));
            std::vector<double> row;
            for (const auto& word : entry.values) {
                char* end = nullptr;
                double value = std::strtod(word.c_str(), &end);
                if (*end != '\0' || !std::isfinite(value))
                    throw ParamError(where + ": '" + word + "' is not a number");
                if (value < 0)
                    throw ParamError(where + ": frequencies must not be negative");
                row.push_back(value);
            }
            p.tune_hz[band] = row;
        }
    }

    // physical sense
    const std::vector<std::pair<std::string, double>> strictly_positive = {
        {"fref_hz", p.fref_hz}, {"r_ohm", p.r_ohm}, {"c1_f", p.c1_f}, {"c2_f", p.c2_f},
        {"ta_linear_s", p.ta_linear_s}, {"ta_large_slope", p.ta_large_slope}};
    for (const auto& [key, value] : strictly_positive)
        if (reader.has(key))
            positive(reader, key, value);
    const std::vector<std::pair<std::string, double>> at_least_zero = {
        {"pfd_reset_s", p.pfd_reset_s}, {"div_delay_s", p.div_delay_s},
        {"div_release_cycles", p.div_release_cycles}, {"bias_ready_s", p.bias_ready_s},
        {"vreg_ready_s", p.vreg_ready_s}, {"ring_start_s", p.ring_start_s},
        {"preset_settle_s", p.preset_settle_s}, {"ring_kvreg_tau_s", p.ring_kvreg_tau_s},
        {"det_noise_s2_per_hz", p.det_noise_s2_per_hz},
        {"phbuf_noise_s2_per_hz", p.phbuf_noise_s2_per_hz}};
    for (const auto& [key, value] : at_least_zero)
        if (reader.has(key))
            not_negative(reader, key, value);
    if (reader.has("div_release_cycles") && p.div_release_cycles != std::floor(p.div_release_cycles))
        reader.fail("div_release_cycles", "must be a whole number of ring cycles");
    if (reader.has("vlo_v") && reader.has("vmid_v") && reader.has("vhi_v") &&
        !(p.vlo_v < p.vmid_v && p.vmid_v < p.vhi_v))
        reader.fail("vmid_v", "presets must ascend from vlo_v to vhi_v");
    const std::vector<std::pair<std::string, const std::vector<double>*>> gains = {
        {"icp_up_a", &p.icp_up_a}, {"icp_dn_a", &p.icp_dn_a}, {"ta_gain", &p.ta_gain}};
    for (const auto& [key, list] : gains)
        for (double value : *list)
            if (!std::isnan(value) && !(value > 0))
                reader.fail(key, "every value must be positive");
    if (!p.ldo_psrr.empty() && (p.ldo_psrr.front().first > 1e6 || p.ldo_psrr.back().first < 20e6))
        reader.fail("ldo_psrr", "must cover 1 to 20 MHz");
    return p;
}

void Params::require_codes(int band, int ta_gain_code, int icp_code) const {
    if (band < 0 || band >= static_cast<int>(tune_hz.size()) || tune_hz[band].empty())
        throw ParamError("tune_hz: band " + std::to_string(band) + " missing");
    if (ta_gain_code < 0 || ta_gain_code >= static_cast<int>(ta_gain.size()) ||
        std::isnan(ta_gain[ta_gain_code]))
        throw ParamError("ta_gain: code " + std::to_string(ta_gain_code) + " not measured");
    const std::vector<std::pair<std::string, const std::vector<double>*>> pumps = {
        {"icp_up_a", &icp_up_a}, {"icp_dn_a", &icp_dn_a}};
    for (const auto& [key, list] : pumps)
        if (icp_code < 1 || icp_code > static_cast<int>(list->size()) || std::isnan((*list)[icp_code - 1]))
            throw ParamError(key + ": code " + std::to_string(icp_code) + " not measured");
}

double Params::ring_hz(int band, double vctrl) const {
    return std::max(0.0, interpolate(tune_v, tune_hz.at(band), vctrl, nullptr));
}

double Params::ring_slope(int band, double vctrl) const {
    double slope = 0;
    interpolate(tune_v, tune_hz.at(band), vctrl, &slope);
    return slope;
}

double Params::icp_up(int code) const {
    return code <= 0 ? 0.0 : icp_up_a.at(std::min(code, icp_codes) - 1);
}

double Params::icp_dn(int code) const {
    return code <= 0 ? 0.0 : icp_dn_a.at(std::min(code, icp_codes) - 1);
}

double Params::ldo_rejection(double freq_hz) const {
    return std::pow(10.0, -log_interpolate(ldo_psrr, freq_hz) / 20);
}

double Params::osc_noise(double offset_hz) const {
    // beyond the table the slope of its last segment continues
    const auto& table = osc_pn;
    if (offset_hz > table.front().first && offset_hz < table.back().first)
        return log_interpolate(table, offset_hz);
    size_t i = offset_hz <= table.front().first ? 1 : table.size() - 1;
    double per_decade = (table[i].second - table[i - 1].second) /
                        std::log10(table[i].first / table[i - 1].first);
    const auto& anchor = offset_hz <= table.front().first ? table.front() : table.back();
    return anchor.second + per_decade * std::log10(offset_hz / anchor.first);
}

}
