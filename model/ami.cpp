#ifdef _WIN32
#include <windows.h>
#else
#include <dlfcn.h>
#endif

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "link.hpp"
#include "measure.hpp"
#include "parameters.hpp"
#include "receiver.hpp"

#ifdef _WIN32
#define AMI_EXPORT extern "C" __declspec(dllexport)
#else
#define AMI_EXPORT extern "C" __attribute__((visibility("default")))
#endif

AMI_EXPORT long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char* AMI_parameters_in, char** AMI_parameters_out,
                         void** AMI_memory_handle, char** msg);
AMI_EXPORT long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out,
                            void* AMI_memory);
AMI_EXPORT long AMI_Close(void* AMI_memory);

namespace paceq {
namespace {

// The reference flow drives the channel with symbols of +-0.5 V.
constexpr double symbol_volts = 0.5;
// Training adds the model's own default noise, which keeps sign-sign LMS from resting on ties.
constexpr double training_noise_volts = 1e-3;
constexpr long training_limit = 400000;  // word clocks
constexpr int longest_pulse_ui = 200;    // the tail beyond is cut
const char* const corners[] = {"tt", "ss_hot", "ss_cold", "ff_cold"};

// Word clocks from reset to TRACK, or -1 when the sequencer stops elsewhere. A sweep that found no
// eligible code stops it too, because the impulse it trains on never changes.
long train(Receiver& receiver)
{
    receiver.link.noise_volts = training_noise_volts;
    receiver.reset();
    for (long taken = 0; taken <= training_limit; ++taken) {
        if (receiver.status() & (status::cal_fail | status::shut_eye)) return -1;
        if (receiver.state() == track) return taken;
        if (receiver.state() == fail || receiver.state() == retry_wait_state) return -1;
        receiver.run(1);
    }
    return -1;
}

std::string failure_text(Receiver& receiver, const char* where)
{
    std::ostringstream text;
    text << "not trained: training " << where << " ended in state " << state_name(receiver.state()) << " (status 0x"
         << std::hex << receiver.status() << std::dec << ")";
    if (receiver.status() & status::shut_eye) text << " with the eye shut";
    if (receiver.status() & status::cal_fail) text << " with a calibration failure";
    return text.str();
}

// FRONT END ON THE SAMPLE GRID
// The step response from the pad is the sum of the one-UI pulse repeated every UI. Its
// differences on the tool's grid are the weights of a filter whose step response matches it
// at every sample, so Init and GetWave apply the same response. A record that starts before
// the pad's edge is kept whole by delaying the filter by delay samples.
std::vector<double> pad_weights(const Waveform& pulse, double unit_interval_ps, double sample_ps, long delay)
{
    auto step = [&](double time_ps) {
        double sum = 0;
        for (double shifted = time_ps; shifted >= pulse.start_ps; shifted -= unit_interval_ps) sum += pulse.at(shifted);
        return sum;
    };
    size_t count = static_cast<size_t>(std::ceil((pulse.end_ps() + unit_interval_ps) / sample_ps)) + delay + 1;
    std::vector<double> weights(count);
    double previous = 0;
    for (size_t n = 0; n < count; ++n) {
        double value = step((static_cast<long>(n) - delay) * sample_ps);
        weights[n] = value - previous;
        previous = value;
    }
    return weights;
}

// Summer pulse for one UI of the given channel impulse (1/s samples), on the pulse's own step
Waveform channel_pulse(const std::vector<double>& impulse, double sample_ps, const Waveform& pulse, double scale)
{
    Waveform result;
    result.step_ps = pulse.step_ps;
    result.start_ps = pulse.start_ps;
    const double length_ps = pulse.end_ps() - pulse.start_ps;
    size_t count = static_cast<size_t>((impulse.size() * sample_ps + length_ps) / pulse.step_ps) + 1;
    result.volts.assign(count, 0.0);
    for (size_t m = 0; m < impulse.size(); ++m) {
        double weight = scale * impulse[m] * sample_ps * 1e-12;
        if (weight == 0) continue;
        double delay = m * sample_ps;
        size_t first = static_cast<size_t>(std::max(0.0, std::floor(delay / pulse.step_ps)));
        size_t last = std::min(count - 1, static_cast<size_t>(std::ceil((delay + length_ps) / pulse.step_ps)));
        for (size_t n = first; n <= last; ++n)
            result.volts[n] += weight * pulse.at(result.start_ps + n * pulse.step_ps - delay);
    }

    // Trailing samples below a millionth of the peak carry nothing the logic can see.
    double peak = 0;
    for (double v : result.volts) peak = std::max(peak, std::abs(v));
    size_t keep = result.volts.size();
    while (keep > 2 && std::abs(result.volts[keep - 1]) <= 1e-6 * peak) --keep;
    result.volts.resize(keep);
    return result;
}

// INPUT PARAMETERS
// The tool sends (paceq_rx (name value) ...). A name that the .ami does not declare is refused, so
// that a misspelt one is never left at its default.
const char* const root_name = "paceq_rx";
const char* const declared[] = {"corner", "corner_name"};
// Reserved parameters that a tool may send; only DLL_Path is read
const char* const reserved[] = {"DLL_Path", "DLL_ID", "AMI_Version", "Init_Returns_Impulse", "GetWave_Exists",
                                "Ignore_Bits", "Supporting_Files", "Max_Init_Aggressors", "Use_Init_Output"};
const char* const ibis_corners[][2] = {{"typ", "tt"}, {"min", "ss_hot"}, {"max", "ff_cold"}};

std::vector<std::string> tokens(const std::string& text)
{
    std::vector<std::string> found;
    size_t at = 0;
    while (at < text.size()) {
        char c = text[at];
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++at;
        } else if (c == '(' || c == ')') {
            found.emplace_back(1, c);
            ++at;
        } else if (c == '"') {
            size_t close = text.find('"', at + 1);
            if (close == std::string::npos) throw std::runtime_error("parameters: a string is not closed");
            found.push_back(text.substr(at, close - at + 1));
            at = close + 1;
        } else {
            size_t end = at;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) && text[end] != '(' &&
                   text[end] != ')' && text[end] != '"')
                ++end;
            found.push_back(text.substr(at, end - at));
            at = end;
        }
    }
    return found;
}

std::string unquoted(const std::string& word)
{
    return word.size() >= 2 && word.front() == '"' ? word.substr(1, word.size() - 2) : word;
}

// Name to value of each (name value) under the root. An empty or absent text has none.
std::map<std::string, std::string> read_input(const char* text)
{
    std::map<std::string, std::string> values;
    std::vector<std::string> words = tokens(text ? text : "");
    if (words.empty()) return values;
    int depth = 0;
    for (size_t at = 0; at < words.size(); ++at) {
        depth += words[at] == "(" ? 1 : words[at] == ")" ? -1 : 0;
        if (depth < 0 || (depth == 0 && at + 1 < words.size()))
            throw std::runtime_error("parameters: a parenthesis closes nothing in \"" + std::string(text) + "\"");
    }
    if (depth != 0) throw std::runtime_error("parameters: a parenthesis is not closed in \"" + std::string(text) + "\"");
    if (words.size() < 3 || words[0] != "(" || words[1] != root_name || words.back() != ")")
        throw std::runtime_error(std::string("parameters must be (") + root_name + " (name value) ...), not \"" +
                                 (text ? text : "") + "\"");
    size_t at = 2;
    while (at < words.size() - 1) {
        if (words[at] != "(" || at + 3 >= words.size() || words[at + 1] == "(" || words[at + 1] == ")" ||
            words[at + 2] == "(" || words[at + 2] == ")" || words[at + 3] != ")")
            throw std::runtime_error("parameters: expected (name value) at \"" + words[at] + "\"");
        const std::string& name = words[at + 1];
        bool known = std::find(std::begin(declared), std::end(declared), name) != std::end(declared) ||
                     std::find(std::begin(reserved), std::end(reserved), name) != std::end(reserved);
        if (!known) {
            std::string names;
            for (const char* each : declared) names += std::string(names.empty() ? "" : ", ") + each;
            throw std::runtime_error("unknown parameter \"" + name + "\" (the model takes " + names + ")");
        }
        values[name] = unquoted(words[at + 2]);
        at += 4;
    }
    return values;
}

// The IBIS corner as sent for the Corner parameter, or a corner by name in its place
std::string corner_from(const std::map<std::string, std::string>& input)
{
    auto named = input.find("corner_name");
    if (named != input.end() && named->second != "ibis") {
        if (std::find(std::begin(corners), std::end(corners), named->second) == std::end(corners))
            throw std::runtime_error("unknown corner_name \"" + named->second +
                                     "\" (ibis, tt, ss_hot, ss_cold or ff_cold)");
        return named->second;
    }
    auto corner = input.find("corner");
    if (corner == input.end()) return "tt";
    for (const auto& pair : ibis_corners)
        if (corner->second == pair[1] || corner->second == pair[0]) return pair[1];
    throw std::runtime_error("unknown corner \"" + corner->second + "\" (tt, ss_hot or ff_cold, from the IBIS corner)");
}

// Folder part of a path with either separator
std::string parent_folder(const std::string& path)
{
    auto slash = path.find_last_of("/\\");
    return slash == std::string::npos ? "." : path.substr(0, slash);
}

std::string library_folder()
{
#ifdef _WIN32
    HMODULE module = nullptr;
    char path[MAX_PATH];
    if (!GetModuleHandleExA(GET_MODULE_HANDLE_EX_FLAG_FROM_ADDRESS | GET_MODULE_HANDLE_EX_FLAG_UNCHANGED_REFCOUNT,
                            reinterpret_cast<LPCSTR>(&AMI_Init), &module) ||
        GetModuleFileNameA(module, path, MAX_PATH) == 0)
        throw std::runtime_error("cannot find the folder of the library");
    return parent_folder(path);
#else
    Dl_info info;
    if (!dladdr(reinterpret_cast<void*>(&AMI_Init), &info) || !info.dli_fname)
        throw std::runtime_error("cannot find the folder of the library");
    return parent_folder(info.dli_fname);
#endif
}

// DLL_Path names the library's folder, or the library itself in some tools
std::string folder_of(std::string path)
{
    while (path.size() > 1 && (path.back() == '/' || path.back() == '\\')) path.pop_back();
    std::string lower = path;
    std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
    auto ends = [&](const std::string& tail) {
        return lower.size() >= tail.size() && lower.compare(lower.size() - tail.size(), tail.size(), tail) == 0;
    };
    return ends(".so") || ends(".dll") ? parent_folder(path) : path;
}

// INSTANCE
struct Instance {
    Parameters parameters;  // the corner's file, pulses through the given channel
    double sample_ps = 0;
    double trained_instant_ps = 0;  // from the start of the bit at the channel input
    double instant_ps = 0;          // the same on the output's time axis, after the delay
    std::array<std::array<std::vector<double>, code_count>, 2> weights;
    std::unique_ptr<Receiver> receiver;
    bool trained = false;

    // GetWave state
    std::vector<double> tail;  // last inputs, oldest first
    long long sample_index = 0;
    long long next_bit = 0;
    std::array<int, 8> decisions{};
    double last_output = 0;
    long long last_window = -1;

    std::string message;
    std::string parameters_out;

    void initialise(double* impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
                    const char* parameters_in);
    long get_wave(double* wave, long wave_size, double* clock_times);
    std::string settings_text(const char* extra) const;
};

void Instance::initialise(double* impulse_matrix, long row_size, long aggressors, double sample_interval,
                          double bit_time, const char* parameters_in)
{
    // CORNER AND FILE
    // The corner data are the .ami's Supporting_Files, looked for in the folder that the tool gives
    // as DLL_Path and then beside the library, so a tool that moves the library alone still works.
    const auto input = read_input(parameters_in);
    std::string corner = corner_from(input);
    const std::string name = std::string(root_name) + "_" + corner + ".params";
    std::vector<std::string> folders;
    auto given = input.find("DLL_Path");
    if (given != input.end() && !given->second.empty()) folders.push_back(folder_of(given->second));
    folders.push_back(library_folder());
    std::string path;
    for (const auto& folder : folders)
        if (std::ifstream(folder + "/" + name).good()) {
            path = folder + "/" + name;
            break;
        }
    if (path.empty()) {
        std::string tried;
        for (const auto& folder : folders) tried += (tried.empty() ? "" : " or ") + folder;
        throw std::runtime_error("cannot read " + name + " in " + tried);
    }
    try {
        parameters = read_parameters(path, Reading::responses);
    } catch (const ParameterError& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
    if (parameters.corner != corner)
        throw std::runtime_error(path + " holds corner " + parameters.corner + ", not " + corner);
    if (!parameters.has_padfront())
        throw std::runtime_error(path + " holds no padfront records, so the pad front end is unknown");

    // TIMING
    if (!(sample_interval > 0) || !(bit_time > 0) || row_size < 1 || aggressors < 0)
        throw std::runtime_error("sample interval, bit time and row size must be positive");
    const double ui = parameters.unit_interval_ps;
    if (std::abs(bit_time * 1e12 - ui) > 1e-3 * ui) {
        std::ostringstream text;
        text << "bit time " << bit_time * 1e12 << " ps differs from the characterised " << ui << " ps";
        throw std::runtime_error(text.str());
    }
    sample_ps = sample_interval * 1e12;
    if (sample_ps > ui / 4) throw std::runtime_error("sample interval must be at most a quarter UI");

    const double earliest = std::min(0.0, parameters.padfront[even][0].start_ps);
    const long delay = static_cast<long>(std::ceil(-earliest / sample_ps - 1e-9));
    for (int summer = 0; summer < 2; ++summer)
        for (int code = 0; code < code_count; ++code)
            weights[summer][code] = pad_weights(parameters.padfront[summer][code], ui, sample_ps, delay);

    // TRAINING PULSES
    std::vector<double> impulse(impulse_matrix, impulse_matrix + row_size);
    for (long row = 0; row <= aggressors; ++row)
        for (long n = 0; n < row_size; ++n)
            if (!std::isfinite(impulse_matrix[row * row_size + n]))
                throw std::runtime_error("impulse response holds a non-number");
    for (int summer = 0; summer < 2; ++summer)
        for (int code = 0; code < code_count; ++code) {
            Waveform& pulse = parameters.pulse[summer][code];
            pulse = channel_pulse(impulse, sample_ps, parameters.padfront[summer][code], symbol_volts);
            size_t longest = static_cast<size_t>(longest_pulse_ui * ui / pulse.step_ps);
            if (pulse.volts.size() > longest) pulse.volts.resize(longest);
        }

    // TRAINING AT THE PEAK, THEN AT THE EYE CENTRE
    double peak_ps = pulse_peak_ps(parameters.pulse[even][0]);
    Settings first_settings;
    std::string failure;
    {
        Receiver first(parameters, peak_ps);
        if (train(first) < 0) failure = failure_text(first, "at the pulse peak");
        first.run(256);
        first_settings = first.settings();
    }
    Centre centre = find_centre(parameters, first_settings, peak_ps);
    trained_instant_ps = centre.instant_ps;
    instant_ps = trained_instant_ps + delay * sample_ps;

    receiver.reset(new Receiver(parameters, trained_instant_ps));
    long taken = train(*receiver);
    if (taken < 0 && failure.empty()) failure = failure_text(*receiver, "at the eye centre");
    receiver->run(64);
    unsigned status_word = receiver->read(reg::status);
    if (failure.empty() && (status_word & (status::cal_fail | status::shut_eye)))
        failure = failure_text(*receiver, "at the eye centre");
    trained = failure.empty();

    // IMPULSE THROUGH THE EQUALISER AND THE DFE
    // The two halves' front ends are averaged, since one impulse stands for both. Each tap's
    // feedback is a UI-long step from its cursor's window, so in the impulse it is a delta at the
    // window's start: convolved with a symbol of symbol_volts it gives the tap's step. A tap that
    // has not settled within its UI leaves the rest for the cursor two bits on.
    const Settings settings = receiver->settings();
    const auto& even_response = weights[even][settings.eq_code];
    const auto& odd_response = weights[odd][settings.eq_code];
    std::vector<double> response(std::max(even_response.size(), odd_response.size()), 0.0);
    for (size_t m = 0; m < response.size(); ++m)
        response[m] = 0.5 * ((m < even_response.size() ? even_response[m] : 0.0) +
                             (m < odd_response.size() ? odd_response[m] : 0.0));

    std::vector<double> feedback(row_size, 0.0);
    auto add_delta = [&](double time_ps, double area) {
        const double position = time_ps / sample_ps;
        const long low = static_cast<long>(std::floor(position));
        const double fraction = position - low;
        const double height = area / (sample_ps * 1e-12);
        if (low >= 0 && low < row_size) feedback[low] += (1 - fraction) * height;
        if (low + 1 >= 0 && low + 1 < row_size) feedback[low + 1] += fraction * height;
    };
    for (int j = 1; j <= tap_count; ++j) {
        const int code = settings.taps[j - 1];
        const double step = 0.5 * (parameters.tap_step(even, j, code) + parameters.tap_step(odd, j, code));
        const double settled = parameters.tap_settle[j - 1];
        add_delta(instant_ps + (j - 0.5) * ui, settled * step / symbol_volts);
        add_delta(instant_ps + (j + 1.5) * ui, (1 - settled) * step / symbol_volts);
    }

    for (long row = 0; row <= aggressors; ++row) {
        double* values = impulse_matrix + row * row_size;
        std::vector<double> input(values, values + row_size);
        for (long n = 0; n < row_size; ++n) {
            double sum = 0;
            long span = std::min<long>(n + 1, static_cast<long>(response.size()));
            for (long m = 0; m < span; ++m) sum += response[m] * input[n - m];
            values[n] = sum + (row == 0 ? feedback[n] : 0.0);
        }
    }

    // GETWAVE STATE
    size_t longest = 0;
    for (const auto& summer : weights)
        for (const auto& response : summer) longest = std::max(longest, response.size());
    tail.assign(longest - 1, 0.0);
    decisions.fill(-1);
    if (instant_ps < 0) next_bit = static_cast<long long>(std::ceil(-instant_ps / ui));

    std::ostringstream text;
    text << "corner " << corner;
    if (trained)
        text << ", trained at " << instant_ps << " ps";
    else
        text << ", " << failure;
    if (parameters.error_switching[error_even].empty() || parameters.error_switching[error_odd].empty())
        text << "; error slicer levels from the threshold table, as the file holds no error_switching records";
    message = text.str();
    std::ostringstream extra;
    extra << "(instant_ps " << instant_ps << ")(trained " << (trained ? 1 : 0) << ")";
    parameters_out = settings_text(extra.str().c_str());
}

std::string Instance::settings_text(const char* extra) const
{
    Settings settings = receiver->settings();
    std::ostringstream text;
    text << "(paceq_rx (eq_code " << settings.eq_code << ")";
    for (int j = 0; j < tap_count; ++j) text << "(dfe_tap" << j + 1 << " " << settings.taps[j] << ")";
    text << "(level " << receiver->level() << ")" << extra << ")";
    return text.str();
}

// WAVEFORM
// Each output sample is the summer of the bit whose UI holds it: the pad wave through that
// summer's front end at the present code plus the feedback of the earlier decisions. The
// slicers sample it at the trained instant, the odd ones after their own clock path, interpolated
// between samples.
long Instance::get_wave(double* wave, long wave_size, double* clock_times)
{
    const double ui = parameters.unit_interval_ps;
    const size_t history = tail.size();
    std::vector<double> input(tail);
    input.insert(input.end(), wave, wave + wave_size);

    long samples_per_bit = std::max(1L, static_cast<long>(std::floor(ui / sample_ps)));
    long capacity = wave_size / samples_per_bit + 7;  // the caller's buffer holds one entry more
    long written = 0;

    for (long i = 0; i < wave_size; ++i) {
        const long long n = sample_index + i;
        const double time_ps = n * sample_ps;
        const long long window = static_cast<long long>(std::floor((time_ps - instant_ps + 0.5 * ui) / ui));
        Settings settings = receiver->settings();
        const int summer = window >= 0 ? static_cast<int>(window & 1) : even;

        double volts = 0;
        if (!settings.cal) {
            const auto& response = weights[summer][settings.eq_code];
            const size_t at = history + i;
            for (size_t m = 0; m < response.size(); ++m) volts += response[m] * input[at - m];
        }
        if (window >= 0) {
            for (int j = 1; j <= tap_count; ++j) {
                double step = parameters.tap_step(summer, j, settings.taps[j - 1]);
                double settled = parameters.tap_settle[j - 1];
                volts += step * (settled * decisions[(window - j) & 7] +
                                 (1 - settled) * decisions[(window - j - 2) & 7]);
            }
        }
        wave[i] = volts;

        const double bit_instant = instant_ps + next_bit * ui + parameters.skew_ps(next_bit & 1 ? odd : even);
        if (window == next_bit && time_ps >= bit_instant) {
            double sampled = volts;
            if (last_window == window && time_ps > bit_instant)
                sampled = volts - (volts - last_output) * (time_ps - bit_instant) / sample_ps;
            const int data_slicer = summer == even ? data_even : data_odd;
            const int error_slicer = summer == even ? error_even : error_odd;
            auto above = [&](int slicer) { return sampled > parameters.switching_level(slicer, settings.thresholds[slicer]); };
            Decision decision{above(data_slicer), above(error_slicer)};
            decisions[next_bit & 7] = decision.data ? 1 : -1;
            receiver->push(decision);
            const double clock_ps = bit_instant - 0.5 * ui;
            if (written < capacity && clock_ps >= 0) clock_times[written++] = clock_ps * 1e-12;
            ++next_bit;
        }
        last_output = volts;
        last_window = window;
    }
    clock_times[written] = -1;

    if (history > 0) tail.assign(input.end() - history, input.end());
    sample_index += wave_size;
    parameters_out = settings_text("");
    return 1;
}

}  // namespace
}  // namespace paceq

// AMI FUNCTIONS
// A failed call still returns its instance, so the message lives until AMI_Close.
long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char* AMI_parameters_in, char** AMI_parameters_out, void** AMI_memory_handle, char** msg)
{
    auto* instance = new paceq::Instance;
    *AMI_memory_handle = instance;
    long result = 1;
    try {
        if (!impulse_matrix) throw std::runtime_error("no impulse response");
        instance->initialise(impulse_matrix, row_size, aggressors, sample_interval, bit_time, AMI_parameters_in);
    } catch (const std::exception& error) {
        instance->message = std::string("paceq_rx: ") + error.what();
        instance->parameters_out = "(paceq_rx)";
        result = 0;
    }
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>(instance->parameters_out.c_str());
    if (msg) *msg = const_cast<char*>(instance->message.c_str());
    return result;
}

long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out, void* AMI_memory)
{
    auto* instance = static_cast<paceq::Instance*>(AMI_memory);
    if (!instance || !instance->receiver || !wave || !clock_times || wave_size < 0) return 0;
    long result = 0;
    try {
        result = instance->get_wave(wave, wave_size, clock_times);
    } catch (const std::exception& error) {
        instance->message = std::string("paceq_rx: ") + error.what();
        instance->parameters_out = "(paceq_rx)";
        clock_times[0] = -1;
    }
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>(instance->parameters_out.c_str());
    return result;
}

long AMI_Close(void* AMI_memory)
{
    delete static_cast<paceq::Instance*>(AMI_memory);
    return 1;
}
