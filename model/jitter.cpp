#include "jitter.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace copwcl {

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr int kPointsPerDecade = 200;

struct Source {
    std::string name;
    std::string entry;
    std::vector<double> psd;
};

struct NoiseFile {
    std::string corner;
    std::vector<double> freq;
    std::vector<Source> sources;
};

[[noreturn]] void fail(const std::string& path, int line, const std::string& what) {
    std::ostringstream message;
    message << path;
    if (line > 0) message << ":" << line;
    message << ": " << what;
    throw std::runtime_error(message.str());
}

std::vector<double> numbers(std::istringstream& words, const std::string& path, int line) {
    std::vector<double> values;
    std::string word;
    while (words >> word) {
        std::size_t used = 0;
        double value = 0;
        try {
            value = std::stod(word, &used);
        } catch (const std::exception&) {
            fail(path, line, "unparsed number '" + word + "'");
        }
        if (used != word.size() || !std::isfinite(value)) fail(path, line, "unparsed number '" + word + "'");
        values.push_back(value);
    }
    return values;
}

NoiseFile read_noise_file(const std::string& path) {
    std::ifstream input(path);
    if (!input) fail(path, 0, "cannot open");
    NoiseFile file;
    bool have_freq = false;
    std::string text;
    int line = 0;
    while (std::getline(input, text)) {
        ++line;
        std::istringstream words(text);
        std::string key;
        if (!(words >> key) || key[0] == '#') continue;
        if (key == "corner") {
            if (!(words >> file.corner)) fail(path, line, "corner without a name");
            std::string extra;
            if (words >> extra) fail(path, line, "unparsed line");
        } else if (key == "frequency_hz" && !have_freq) {
            file.freq = numbers(words, path, line);
            have_freq = true;
        } else if (key == "source") {
            Source source;
            if (!(words >> source.name >> source.entry)) fail(path, line, "source without name and entry");
            if (source.entry != "osc" && source.entry != "vctrl" && source.entry != "cp" &&
                source.entry != "ref" && source.entry != "edge")
                fail(path, line, "unknown entry '" + source.entry + "'");
            source.psd = numbers(words, path, line);
            file.sources.push_back(source);
        } else {
            fail(path, line, "unparsed line");
        }
    }
    if (file.corner.empty() || !have_freq || file.sources.empty())
        fail(path, 0, "corner, frequency_hz or sources missing");
    if (file.freq.size() < 2 || file.freq.front() <= 0) fail(path, 0, "frequency grid too short or not positive");
    for (std::size_t k = 1; k < file.freq.size(); ++k)
        if (file.freq[k] <= file.freq[k - 1]) fail(path, 0, "frequency grid not ascending");
    for (const Source& source : file.sources) {
        if (source.psd.size() != file.freq.size()) fail(path, 0, "source " + source.name + " has the wrong length");
        for (double value : source.psd)
            if (value < 0) fail(path, 0, "source " + source.name + " has a negative value");
    }
    return file;
}

// log-log interpolation on the file's grid
double interpolate(const std::vector<double>& freq, const std::vector<double>& psd, double f) {
    const auto upper = std::upper_bound(freq.begin(), freq.end(), f);
    std::size_t high = std::min<std::size_t>(std::max<std::ptrdiff_t>(upper - freq.begin(), 1), freq.size() - 1);
    const std::size_t low = high - 1;
    const double floor = 1e-300;
    const double a = std::log(std::max(psd[low], floor));
    const double b = std::log(std::max(psd[high], floor));
    const double t = (std::log(f) - std::log(freq[low])) / (std::log(freq[high]) - std::log(freq[low]));
    return std::exp(a + std::clamp(t, 0.0, 1.0) * (b - a));
}

// the source's PSD as time of the sampling edge (s^2/Hz)
double edge_psd(const LoopGains& loop, const std::string& entry, double psd, double f) {
    const std::complex<double> gain = open_loop(loop, f);
    const double fosc = loop.ratio * loop.fref_hz;
    const double high = std::norm(1.0 / (1.0 + gain));
    const double low = std::norm(loop.ratio * gain / (1.0 + gain));
    double phase = 0;
    if (entry == "osc")
        phase = psd * high;
    else if (entry == "vctrl")
        phase = psd * std::pow(loop.kvco_hz_per_v / f, 2) * high;
    else if (entry == "cp")
        phase = psd * std::pow(2.0 * kPi / loop.icp_a, 2) * low;
    else if (entry == "ref")
        phase = psd * low;
    else if (entry == "edge")
        return psd;
    else
        throw std::runtime_error("unknown entry " + entry);
    return phase / std::pow(2.0 * kPi * fosc, 2);
}

}  // namespace

JitterResult integrated_jitter(const LoopGains& loop, const std::string& noise_path, double f_low_hz,
                               double f_high_hz) {
    const NoiseFile file = read_noise_file(noise_path);
    if (!(f_low_hz > 0) || !(f_high_hz > f_low_hz))
        throw std::invalid_argument("integration band must be positive and ascending");
    if (f_low_hz < file.freq.front() * (1 - 1e-9) || f_high_hz > file.freq.back() * (1 + 1e-9))
        fail(noise_path, 0, "frequency grid does not cover the integration band");
    if (loop.icp_a <= 0 || loop.kvco_hz_per_v <= 0 || loop.ratio <= 0 || loop.fref_hz <= 0)
        throw std::invalid_argument("loop gains must be positive");

    // trapezoids on a fine log grid
    const int count = std::max(2, static_cast<int>(kPointsPerDecade * std::log10(f_high_hz / f_low_hz)) + 1);
    std::vector<double> fine(count);
    for (int k = 0; k < count; ++k)
        fine[k] = f_low_hz * std::pow(f_high_hz / f_low_hz, static_cast<double>(k) / (count - 1));

    JitterResult result;
    double total = 0;
    for (const Source& source : file.sources) {
        double variance = 0;
        double previous = edge_psd(loop, source.entry, interpolate(file.freq, source.psd, fine[0]), fine[0]);
        for (int k = 1; k < count; ++k) {
            const double value = edge_psd(loop, source.entry, interpolate(file.freq, source.psd, fine[k]), fine[k]);
            variance += 0.5 * (value + previous) * (fine[k] - fine[k - 1]);
            previous = value;
        }
        result.shares_fs.emplace_back(source.name, std::sqrt(variance) * 1e15);
        total += variance;
    }
    result.total_fs = std::sqrt(total) * 1e15;
    return result;
}

}  // namespace copwcl
