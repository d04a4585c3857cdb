#include "parameters.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace paceq {

double Waveform::at(double time_ps) const
{
    if (volts.empty() || time_ps < start_ps || time_ps > end_ps()) return 0;
    double position = (time_ps - start_ps) / step_ps;
    size_t n = static_cast<size_t>(position);
    if (n + 1 >= volts.size()) return volts.back();
    double fraction = position - n;
    return volts[n] + fraction * (volts[n + 1] - volts[n]);
}

double Waveform::slope(double time_ps) const
{
    return (at(time_ps + 0.5 * step_ps) - at(time_ps - 0.5 * step_ps)) / step_ps;
}

double Parameters::tap_step(int summer, int tap, int code) const
{
    if (code < -tap_full_scale || code > tap_full_scale) throw std::out_of_range("tap code");
    return tap_table[summer][tap - 1][code + tap_full_scale];
}

double Parameters::threshold(int slicer, int code) const
{
    if (code < -threshold_full_scale || code > threshold_full_scale) throw std::out_of_range("threshold code");
    return threshold_table[slicer][code + threshold_full_scale];
}

int decode_sign_magnitude(unsigned value, int magnitude_bits)
{
    int magnitude = value & ((1u << magnitude_bits) - 1);
    return (value >> magnitude_bits) & 1 ? -magnitude : magnitude;
}

// PARSING
namespace {

double number(const std::string& word, int line)
{
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != word.size() || !std::isfinite(value))
        throw ParameterError("line " + std::to_string(line) + ": not a number: " + word);
    return value;
}

int summer_index(const std::string& word, int line)
{
    if (word == "even") return even;
    if (word == "odd") return odd;
    throw ParameterError("line " + std::to_string(line) + ": no summer " + word);
}

int slicer_index(const std::string& word, int line)
{
    static const std::map<std::string, int> names{
        {"data_even", data_even}, {"data_odd", data_odd}, {"error_even", error_even}, {"error_odd", error_odd}};
    auto found = names.find(word);
    if (found == names.end()) throw ParameterError("line " + std::to_string(line) + ": no slicer " + word);
    return found->second;
}

int integer_in(const std::string& word, int low, int high, int line)
{
    double value = number(word, line);
    if (value != std::floor(value) || value < low || value > high)
        throw ParameterError("line " + std::to_string(line) + ": out of range: " + word);
    return static_cast<int>(value);
}

}  // namespace

Parameters parse_parameters(const std::string& text)
{
    Parameters parameters;
    std::set<std::string> seen;
    std::istringstream stream(text);
    std::string raw;
    int line = 0;

    auto once = [&](const std::string& key) {
        if (!seen.insert(key).second) throw ParameterError("line " + std::to_string(line) + ": repeated " + key);
    };
    auto values_from = [&](const std::vector<std::string>& words, size_t first) {
        std::vector<double> values;
        for (size_t i = first; i < words.size(); ++i) values.push_back(number(words[i], line));
        return values;
    };

    while (std::getline(stream, raw)) {
        ++line;
        auto hash = raw.find('#');
        if (hash != std::string::npos) raw.erase(hash);
        std::istringstream fields(raw);
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.empty()) continue;
        const std::string& key = words[0];

        auto scalar = [&](double& target) {
            if (words.size() != 2) throw ParameterError("line " + std::to_string(line) + ": " + key + " takes one value");
            once(key);
            target = number(words[1], line);
        };

        if (key == "corner") {
            if (words.size() != 2) throw ParameterError("line " + std::to_string(line) + ": corner takes one name");
            once(key);
            parameters.corner = words[1];
        } else if (key == "unit_interval_ps") {
            scalar(parameters.unit_interval_ps);
        } else if (key == "step_ps") {
            scalar(parameters.step_ps);
        } else if (key == "pulse_start_ps") {
            double start;
            scalar(start);
            for (auto& summer : parameters.pulse)
                for (auto& waveform : summer) waveform.start_ps = start;
        } else if (key == "frontend_start_ps") {
            double start;
            scalar(start);
            for (auto& summer : parameters.frontend)
                for (auto& waveform : summer) waveform.start_ps = start;
        } else if (key == "padfront_start_ps") {
            double start;
            scalar(start);
            for (auto& summer : parameters.padfront)
                for (auto& waveform : summer) waveform.start_ps = start;
        } else if (key == "pulse" || key == "frontend" || key == "padfront") {
            if (words.size() < 5) throw ParameterError("line " + std::to_string(line) + ": short " + key);
            int summer = summer_index(words[1], line);
            int code = integer_in(words[2], 0, code_count - 1, line);
            once(key + " " + words[1] + " " + std::to_string(code));
            auto& records = key == "pulse" ? parameters.pulse : key == "frontend" ? parameters.frontend : parameters.padfront;
            auto& waveform = records[summer][code];
            waveform.volts = values_from(words, 3);
        } else if (key == "tap") {
            if (words.size() != 3 + 2 * tap_full_scale + 1)
                throw ParameterError("line " + std::to_string(line) + ": a tap table holds 63 values");
            int summer = summer_index(words[1], line);
            int tap = integer_in(words[2], 1, tap_count, line);
            once(key + " " + words[1] + " " + words[2]);
            parameters.tap_table[summer][tap - 1] = values_from(words, 3);
        } else if (key == "threshold") {
            if (words.size() != 2 + 2 * threshold_full_scale + 1)
                throw ParameterError("line " + std::to_string(line) + ": a threshold table holds 255 values");
            int slicer = slicer_index(words[1], line);
            once(key + " " + words[1]);
            parameters.threshold_table[slicer] = values_from(words, 2);
        } else if (key == "offset") {
            if (words.size() != 3) throw ParameterError("line " + std::to_string(line) + ": offset takes a slicer and a value");
            int slicer = slicer_index(words[1], line);
            once(key + " " + words[1]);
            parameters.offset[slicer] = number(words[2], line);
        } else if (key == "tap_settle") {
            if (words.size() != 3) throw ParameterError("line " + std::to_string(line) + ": tap_settle takes a tap and a fraction");
            int tap = integer_in(words[1], 1, tap_count, line);
            once(key + " " + words[1]);
            double fraction = number(words[2], line);
            if (fraction < 0 || fraction > 1.5)
                throw ParameterError("line " + std::to_string(line) + ": settled fraction out of range");
            parameters.tap_settle[tap - 1] = fraction;
        } else if (key == "aperture_ps") {
            scalar(parameters.aperture_ps);
        } else if (key == "clock_path_even_ps") {
            scalar(parameters.clock_path_even_ps);
        } else if (key == "clock_path_odd_ps") {
            scalar(parameters.clock_path_odd_ps);
        } else if (key == "pad_delay_ps") {
            scalar(parameters.pad_delay_ps);
        } else if (key == "deserialiser_ps") {
            scalar(parameters.deserialiser_ps);
        } else if (key == "summer_common_mode") {
            scalar(parameters.summer_common_mode);
        } else if (key == "pulse_emf_vppd") {
            scalar(parameters.pulse_emf_vppd);
        } else if (key == "error_switching") {
            if (words.size() != 4)
                throw ParameterError("line " + std::to_string(line) + ": error_switching takes a slicer, a code and a level");
            int slicer = slicer_index(words[1], line);
            if (slicer != error_even && slicer != error_odd)
                throw ParameterError("line " + std::to_string(line) + ": error_switching is for the error slicers");
            int code = integer_in(words[2], -threshold_full_scale, threshold_full_scale, line);
            once(key + " " + words[1] + " " + std::to_string(code));
            parameters.error_switching[slicer][code] = number(words[3], line);
        } else {
            throw ParameterError("line " + std::to_string(line) + ": unknown record " + key);
        }
    }

    // COMPLETENESS
    std::vector<std::string> required{"corner", "unit_interval_ps", "step_ps", "pulse_start_ps", "frontend_start_ps",
                                      "aperture_ps", "clock_path_even_ps", "clock_path_odd_ps", "pad_delay_ps",
                                      "deserialiser_ps", "summer_common_mode"};
    for (const char* summer : {"even", "odd"}) {
        for (int code = 0; code < code_count; ++code) required.push_back(std::string("pulse ") + summer + " " + std::to_string(code));
        required.push_back(std::string("frontend ") + summer + " 0");
        for (int tap = 1; tap <= tap_count; ++tap) required.push_back(std::string("tap ") + summer + " " + std::to_string(tap));
    }
    for (const char* slicer : {"data_even", "data_odd", "error_even", "error_odd"}) {
        required.push_back(std::string("threshold ") + slicer);
        required.push_back(std::string("offset ") + slicer);
    }
    for (int tap = 1; tap <= tap_count; ++tap) required.push_back("tap_settle " + std::to_string(tap));
    for (const auto& key : required)
        if (!seen.count(key)) throw ParameterError("missing record: " + key);

    // The front end above code 0 and the pad front end are optional, but a partial set is an error.
    auto all_or_none = [&](std::vector<std::string> keys) {
        bool any = false;
        for (const auto& key : keys) any = any || seen.count(key);
        if (any)
            for (const auto& key : keys)
                if (!seen.count(key)) throw ParameterError("missing record: " + key);
    };
    std::vector<std::string> frontend_keys, padfront_keys{"padfront_start_ps"};
    for (const char* summer : {"even", "odd"})
        for (int code = 0; code < code_count; ++code) {
            if (code > 0) frontend_keys.push_back(std::string("frontend ") + summer + " " + std::to_string(code));
            padfront_keys.push_back(std::string("padfront ") + summer + " " + std::to_string(code));
        }
    all_or_none(frontend_keys);
    all_or_none(padfront_keys);

    if (parameters.unit_interval_ps <= 0 || parameters.step_ps <= 0)
        throw ParameterError("unit interval and step must be positive");
    if (parameters.aperture_ps < 0) throw ParameterError("aperture must not be negative");
    for (auto* set : {&parameters.pulse, &parameters.frontend, &parameters.padfront})
        for (auto& summer : *set)
            for (auto& waveform : summer) waveform.step_ps = parameters.step_ps;
    return parameters;
}

Parameters read_parameters(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw ParameterError("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return parse_parameters(text.str());
}

}  // namespace paceq
