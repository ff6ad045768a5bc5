#include "params.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace copwcl {

double Table::at(double v) const {
    if (v <= x.front()) return y.front();
    if (v >= x.back()) return y.back();
    const size_t k = std::upper_bound(x.begin(), x.end(), v) - x.begin();
    const double w = (v - x[k - 1]) / (x[k] - x[k - 1]);
    return y[k - 1] + w * (y[k] - y[k - 1]);
}

// TUNING CURVE
// A cubic Hermite curve through the points, with the slope at each point taken from the
// parabola through it and its two neighbours (the end's own three points at an end). The
// slope is continuous at the points, and a table of a quadratic gives that quadratic.

double Table::point_slope(size_t k) const {
    const size_t n = x.size();
    const auto chord = [this](size_t j) { return (y[j + 1] - y[j]) / (x[j + 1] - x[j]); };
    if (n == 2) return chord(0);

    const size_t middle = std::clamp<size_t>(k, 1, n - 2);
    const double h_left = x[middle] - x[middle - 1], h_right = x[middle + 1] - x[middle];
    const double left = chord(middle - 1), right = chord(middle);
    const double curvature = 2.0 * (right - left) / (h_left + h_right);
    const double slope = (h_right * left + h_left * right) / (h_left + h_right) + curvature * (x[k] - x[middle]);

    // Hyman's limit keeps the curve monotone wherever the points are
    const double before = chord(k > 0 ? k - 1 : 0), after = chord(k < n - 1 ? k : n - 2);
    if (before * after <= 0 || slope * after <= 0) return 0.0;
    const double most = 3.0 * std::min(std::fabs(before), std::fabs(after));
    return std::fabs(slope) > most ? std::copysign(most, slope) : slope;
}

double Table::smooth(double v) const {
    if (v <= x.front()) return y.front();
    if (v >= x.back()) return y.back();
    const size_t k = std::upper_bound(x.begin(), x.end(), v) - x.begin() - 1;
    const double h = x[k + 1] - x[k];
    const double t = (v - x[k]) / h;
    const double t2 = t * t, t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y[k] + (t3 - 2 * t2 + t) * h * point_slope(k) + (3 * t2 - 2 * t3) * y[k + 1]
           + (t3 - t2) * h * point_slope(k + 1);
}

double Table::slope(double v) const {
    if (v <= x.front()) return point_slope(0);
    if (v >= x.back()) return point_slope(x.size() - 1);
    const size_t k = std::upper_bound(x.begin(), x.end(), v) - x.begin() - 1;
    const double h = x[k + 1] - x[k];
    const double t = (v - x[k]) / h;
    const double t2 = t * t;
    return (6 * t2 - 6 * t) * (y[k] - y[k + 1]) / h + (3 * t2 - 4 * t + 1) * point_slope(k)
           + (3 * t2 - 2 * t) * point_slope(k + 1);
}

namespace {

using Entries = std::map<std::string, std::vector<std::string>>;

Entries read_entries(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open");
    Entries entries;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        line = line.substr(0, line.find('#'));
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        const size_t equals = line.find('=');
        std::istringstream key_stream(line.substr(0, equals));
        std::string key, extra;
        key_stream >> key;
        if (equals == std::string::npos || key.empty() || (key_stream >> extra))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": not a key = value line");
        std::istringstream values(line.substr(equals + 1));
        std::vector<std::string> words;
        for (std::string word; values >> word;) words.push_back(word);
        if (words.empty()) throw std::runtime_error(path + ": " + key + " has no value");
        if (!entries.emplace(key, words).second) throw std::runtime_error(path + ": " + key + " given twice");
    }
    return entries;
}

class Reader {
  public:
    Reader(const std::string& path) : path_(path), entries_(read_entries(path)) {}

    const std::vector<std::string>& words(const std::string& key) const {
        const auto found = entries_.find(key);
        if (found == entries_.end()) throw std::runtime_error(path_ + ": missing key " + key);
        return found->second;
    }

    double number(const std::string& word, const std::string& key) const {
        size_t used = 0;
        double value = 0;
        try {
            value = std::stod(word, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != word.size() || !std::isfinite(value))
            throw std::runtime_error(path_ + ": " + key + ": not a number: " + word);
        return value;
    }

    double scalar(const std::string& key) const {
        const auto& list = words(key);
        if (list.size() != 1) throw std::runtime_error(path_ + ": " + key + " needs one value");
        return number(list[0], key);
    }

    double positive(const std::string& key) const {
        const double value = scalar(key);
        if (value <= 0) throw std::runtime_error(path_ + ": " + key + " must be positive");
        return value;
    }

    double non_negative(const std::string& key) const {
        const double value = scalar(key);
        if (value < 0) throw std::runtime_error(path_ + ": " + key + " must not be negative");
        return value;
    }

    std::vector<double> vector(const std::string& key) const {
        std::vector<double> values;
        for (const auto& word : words(key)) values.push_back(number(word, key));
        return values;
    }

    Table table(const std::string& x_key, const std::string& y_key, size_t least) const {
        Table table{vector(x_key), vector(y_key)};
        if (table.x.size() < least) throw std::runtime_error(path_ + ": " + x_key + " has too few points");
        if (table.y.size() != table.x.size())
            throw std::runtime_error(path_ + ": " + y_key + " and " + x_key + " differ in length");
        for (size_t k = 1; k < table.x.size(); ++k)
            if (table.x[k] <= table.x[k - 1]) throw std::runtime_error(path_ + ": " + x_key + " must rise");
        return table;
    }

  private:
    std::string path_;
    Entries entries_;
};

}  // namespace

static Params checked(const Params& p, const std::string& path) {
    if (std::fabs(p.fref_hz * p.ratio / 4.0e9 - 1.0) > 0.1)
        throw std::runtime_error(path + ": fref_hz times ratio is far from 4 GHz");
    return p;
}

Params read_params(const std::string& path) { return read_params(path, -1); }

Params read_params(const std::string& path, int only_band) {
    const Reader in(path);
    const bool lean = only_band >= 0;
    Params p;
    const auto& corner = in.words("corner");
    if (corner.size() != 1) throw std::runtime_error(path + ": corner needs one name");
    p.corner = corner[0];
    p.temp_c = in.scalar("temp_c");
    p.vdd_v = in.positive("vdd_v");
    p.fref_hz = in.positive("fref_hz");
    p.ratio = in.positive("ratio");

    for (int band = 0; band < kBands; ++band) {
        if (lean && band != only_band) continue;
        p.tune[band] = in.table("tune_vctrl_v", "tune_hz_" + std::to_string(band), 2);
        for (double f : p.tune[band].y)
            if (f <= 0) throw std::runtime_error(path + ": tune_hz_" + std::to_string(band) + " must be positive");
    }
    p.pump_up = in.table("pump_vctrl_v", "pump_up_a", 8);
    p.pump_dn = in.table("pump_vctrl_v", "pump_dn_a", 8);
    p.pump_leak = in.table("pump_vctrl_v", "pump_leak_a", 8);

    p.pfd_lock_pulse_s = in.positive("pfd_lock_pulse_s");
    p.pfd_ref_delay_s = in.non_negative("pfd_ref_delay_s");
    p.pfd_div_delay_s = in.non_negative("pfd_div_delay_s");
    p.filter_r_ohm = in.positive("filter_r_ohm");
    p.filter_c1_f = in.positive("filter_c1_f");
    p.filter_c2_f = in.positive("filter_c2_f");
    p.div_delay_s = in.non_negative("div_delay_s");

    // the step mode holds the controller's outputs, so it reads neither the flag, the
    // preset, the q delay nor the start-up times
    if (lean) return checked(p, path);
    p.wide_lead_s = in.positive("wide_lead_s");
    p.wide_lag_s = in.positive("wide_lag_s");
    p.wide_ref_delay_s = in.positive("wide_ref_delay_s");
    p.wide_div_delay_s = in.positive("wide_div_delay_s");
    p.vmid_v = in.positive("vmid_v");
    p.preset_tau_s = in.positive("preset_tau_s");
    p.q_delay_s = in.non_negative("q_delay_s");
    p.creg_startup_s = in.non_negative("creg_startup_s");
    p.osc_startup_s = in.non_negative("osc_startup_s");
    p.pw_settle_s = in.non_negative("pw_settle_s");
    return checked(p, path);
}

Params read_gain_params(const std::string& path, int band) {
    if (band < 0 || band >= kBands) throw std::invalid_argument("band must be 0 to 15");
    const Reader in(path);
    Params p;
    p.fref_hz = in.positive("fref_hz");
    p.ratio = in.positive("ratio");
    p.tune[band] = in.table("tune_vctrl_v", "tune_hz_" + std::to_string(band), 2);
    for (double f : p.tune[band].y)
        if (f <= 0) throw std::runtime_error(path + ": tune_hz_" + std::to_string(band) + " must be positive");
    p.pump_up = in.table("pump_vctrl_v", "pump_up_a", 8);
    p.pump_dn = in.table("pump_vctrl_v", "pump_dn_a", 8);
    p.filter_r_ohm = in.positive("filter_r_ohm");
    p.filter_c1_f = in.positive("filter_c1_f");
    p.filter_c2_f = in.positive("filter_c2_f");
    return checked(p, path);
}

Params blend_tuning(const Params& a, const Params& b, double weight) {
    Params blended = a;
    for (int band = 0; band < kBands; ++band) {
        auto& table = blended.tune[band];
        for (size_t k = 0; k < table.x.size(); ++k) {
            const double v = table.x[k];
            table.y[k] = (1 - weight) * a.tune[band].at(v) + weight * b.tune[band].at(v);
        }
    }
    blended.temp_c = (1 - weight) * a.temp_c + weight * b.temp_c;
    return blended;
}

}  // namespace copwcl
