#include <cstdio>
#include <ctime>
#include <fstream>
#include <sstream>
#include <string>

#include "channel.hpp"
#include "measure.hpp"
#include "receiver.hpp"

using namespace paceq;

namespace {

struct Options {
    std::string parameters;
    std::string channel = "default";
    std::uint64_t seed = 1;
    double noise_mv = 1.0;
    double jitter_ps = 0.0;
    std::string settings_out;
    std::string trace_out;
    std::string samples_out;
    std::string bathtub_out;
    long bits = 20000;
};

const char* usage =
    "usage: paceq_model --params FILE [--channel default | --channel loss:A,B,L | --channel pulse:FILE]\n"
    "                   [--seed N] [--noise-mv X] [--jitter-ps X] [--settings-out FILE] [--trace-out FILE]\n"
    "                   [--samples-out FILE] [--bathtub-out FILE] [--bits N]\n";

Options parse(int argc, char** argv)
{
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string flag = argv[i];
        if (i + 1 >= argc) throw std::invalid_argument("missing value after " + flag);
        std::string value = argv[++i];
        if (flag == "--params") options.parameters = value;
        else if (flag == "--channel") options.channel = value;
        else if (flag == "--seed") options.seed = std::stoull(value);
        else if (flag == "--noise-mv") options.noise_mv = std::stod(value);
        else if (flag == "--jitter-ps") options.jitter_ps = std::stod(value);
        else if (flag == "--settings-out") options.settings_out = value;
        else if (flag == "--trace-out") options.trace_out = value;
        else if (flag == "--samples-out") options.samples_out = value;
        else if (flag == "--bathtub-out") options.bathtub_out = value;
        else if (flag == "--bits") options.bits = std::stol(value);
        else throw std::invalid_argument("unknown option " + flag);
    }
    if (options.parameters.empty()) throw std::invalid_argument("--params is required");
    if (options.noise_mv < 0 || options.jitter_ps < 0 || options.bits < 16)
        throw std::invalid_argument("noise and jitter must not be negative and --bits at least 16");
    return options;
}

void set_channel(Parameters& parameters, const std::string& channel)
{
    if (channel == "default") return;
    if (channel.rfind("loss:", 0) == 0) {
        std::istringstream fields(channel.substr(5));
        double a, b, length;
        char comma1, comma2;
        std::string rest;
        if (!(fields >> a >> comma1 >> b >> comma2 >> length) || comma1 != ',' || comma2 != ',' || (fields >> rest))
            throw std::invalid_argument("--channel loss:A,B,L needs three numbers");
        apply_channel(parameters, loss_impulse(a, b, length, parameters.step_ps), 0.0);
        return;
    }
    if (channel.rfind("pulse:", 0) == 0) {
        double start_ps = 0;
        auto impulse = step_file_impulse(channel.substr(6), parameters.step_ps, start_ps);
        apply_channel(parameters, impulse, start_ps);
        return;
    }
    throw std::invalid_argument("unknown channel " + channel);
}

void configure(Receiver& receiver, const Options& options)
{
    receiver.link.noise_volts = options.noise_mv * 1e-3;
    receiver.link.jitter_ps = options.jitter_ps;
}

// Word clocks from reset to TRACK, or -1 when the sequencer stops elsewhere
long train(Receiver& receiver)
{
    constexpr long limit = 400000;
    receiver.reset();
    long start = receiver.word_clock();
    long taken = receiver.run_until(
        [&] { return receiver.state() == track || receiver.state() == fail || (receiver.status() & status::cal_fail); },
        limit);
    if (taken < 0 || receiver.state() != track) return -1;
    return receiver.word_clock() - start;
}

void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

}  // namespace

int main(int argc, char** argv)
{
    Options options;
    try {
        options = parse(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "paceq_model: %s\n%s", error.what(), usage);
        return 2;
    }

    try {
        std::clock_t cpu_start = std::clock();
        Parameters parameters = read_parameters(options.parameters);
        set_channel(parameters, options.channel);

        // FIRST TRAINING AT THE PULSE PEAK
        double peak_ps = pulse_peak_ps(parameters.pulse[even][0]);
        // A training that fails is a result, not an error: the figures are printed at the
        // settings that the logic holds, with trained = 0.
        Receiver first(parameters, peak_ps, options.seed);
        configure(first, options);
        if (train(first) < 0)
            std::fprintf(stderr, "paceq_model: training at the pulse peak ended in state %s (status 0x%x)\n",
                         state_name(first.state()), first.status());
        first.run(256);
        Centre centre = find_centre(parameters, first.settings(), peak_ps);

        // RETRAINING AT THE EYE CENTRE
        Receiver receiver(parameters, centre.instant_ps, options.seed);
        configure(receiver, options);
        receiver.tracing = !options.trace_out.empty();
        long training_word_clocks = train(receiver);
        if (training_word_clocks < 0)
            std::fprintf(stderr, "paceq_model: training at the eye centre ended in state %s (status 0x%x)\n",
                         state_name(receiver.state()), receiver.status());
        receiver.run(64);
        receiver.clear_errors();
        receiver.run((options.bits + 15) / 16);
        Settings settings = receiver.settings();
        long decision_errors = receiver.decision_errors;
        long compared_bits = receiver.compared_bits;

        unsigned status_word = receiver.read(reg::status);
        unsigned error_count = receiver.read(reg::error_count);
        int level = receiver.read(reg::level) & 0x7f;
        std::array<unsigned, code_count> records{}, record_taps{};
        for (int code = 0; code < code_count; ++code) {
            records[code] = receiver.read(reg::code_record + code);
            record_taps[code] = receiver.read(reg::code_taps + code);
        }
        bool trained = training_word_clocks >= 0 && !(status_word & status::cal_fail);
        // Latency is measured by placing received words against the bytes fed; with no word
        // placed it has no figure, and the latency row finds none.
        auto latency_cycles = receiver.latency.worst_cycles();
        if (!latency_cycles)
            std::fprintf(stderr, "paceq_model: no received word in TRACK could be placed against the bytes fed to "
                                 "the logic, so the latency is not printed\n");

        Eye eye = measure_eye(parameters, settings, centre.instant_ps);
        Centre recheck = find_centre(parameters, settings, centre.instant_ps);
        Margin margin = estimate_margin(parameters, settings, centre.instant_ps, options.noise_mv * 1e-3, options.jitter_ps);
        double cpu_seconds = double(std::clock() - cpu_start) / CLOCKS_PER_SEC;

        // FIGURES
        print("eq_code", settings.eq_code);
        print("tap1", settings.taps[0]);
        print("tap2", settings.taps[1]);
        print("tap3", settings.taps[2]);
        print("threshold_data_even", settings.thresholds[data_even]);
        print("threshold_data_odd", settings.thresholds[data_odd]);
        print("threshold_error_even", settings.thresholds[error_even]);
        print("threshold_error_odd", settings.thresholds[error_odd]);
        print("level", level);
        print("instant_ps", centre.instant_ps);
        print("eye_left_ps", recheck.left_ps);
        print("eye_right_ps", recheck.right_ps);
        print("eye_open", recheck.open);
        print("eye_even_mv", 1e3 * eye.height[even]);
        print("eye_odd_mv", 1e3 * eye.height[odd]);
        print("hmargin_ui", margin.horizontal_ui);
        print("ber_log10", margin.log10_rate);
        if (latency_cycles)
            print("latency_word_clocks", latency_word_clocks(*latency_cycles, parameters, centre.instant_ps));
        print("trained", trained);
        if (trained) print("training_word_clocks", training_word_clocks);
        print("bits_per_cpu_second", (first.bits() + receiver.bits()) / cpu_seconds);
        print("state", receiver.state());
        print("cal_fail", (status_word & status::cal_fail) != 0);
        print("no_code", (status_word & status::no_code) != 0);
        print("none_eligible", (status_word & status::none_eligible) != 0);
        print("prbs_lock", (status_word & status::prbs_lock) != 0);
        print("prbs_errors", error_count);
        print("decision_errors", decision_errors);
        print("compared_bits", compared_bits);
        print("noise_mv", options.noise_mv);
        print("jitter_ps", options.jitter_ps);
        for (int code = 0; code < code_count; ++code) {
            std::string prefix = "code_" + std::to_string(code) + "_";
            print((prefix + "level").c_str(), records[code] & 0x7f);
            print((prefix + "tap1").c_str(), decode_sign_magnitude((records[code] >> 8) & 0x3f, 5));
            print((prefix + "tap2").c_str(), decode_sign_magnitude(record_taps[code] & 0x3f, 5));
            print((prefix + "tap3").c_str(), decode_sign_magnitude((record_taps[code] >> 8) & 0x3f, 5));
            print((prefix + "eligible").c_str(), (records[code] >> 14) & 1);
            print((prefix + "full_scale").c_str(), (records[code] >> 15) & 1);
        }

        // FILES
        if (!options.settings_out.empty()) {
            std::ofstream file(options.settings_out);
            file << "eq_code = " << settings.eq_code << "\n";
            for (int j = 0; j < tap_count; ++j) file << "tap" << j + 1 << " = " << settings.taps[j] << "\n";
            const char* names[] = {"threshold_data_even", "threshold_data_odd", "threshold_error_even", "threshold_error_odd"};
            for (int slicer = 0; slicer < 4; ++slicer) file << names[slicer] << " = " << settings.thresholds[slicer] << "\n";
            char instant[64];
            std::snprintf(instant, sizeof instant, "%.1f", centre.instant_ps);
            file << "instant_ps = " << instant << "\n";
            if (!file) throw std::runtime_error("cannot write " + options.settings_out);
        }
        if (!options.trace_out.empty()) {
            std::ofstream file(options.trace_out);
            file << "word_clock,state,eq_code,level,tap1,tap2,tap3\n";
            for (const auto& point : receiver.trace)
                file << point.word_clock << "," << point.state << "," << point.eq_code << "," << point.level << ","
                     << point.taps[0] << "," << point.taps[1] << "," << point.taps[2] << "\n";
            if (!file) throw std::runtime_error("cannot write " + options.trace_out);
        }
        if (!options.bathtub_out.empty()) {
            std::ofstream file(options.bathtub_out);
            file << "# " << options.noise_mv << " mV rms noise, " << options.jitter_ps << " ps rms jitter\n";
            file << "offset_ui,log10_rate\n";
            for (const BathtubPoint& point :
                 bathtub(parameters, settings, centre.instant_ps, options.noise_mv * 1e-3, options.jitter_ps))
                file << point.offset_ui << "," << point.log10_rate << "\n";
            if (!file) throw std::runtime_error("cannot write " + options.bathtub_out);
        }
        if (!options.samples_out.empty()) {
            std::ofstream file(options.samples_out);
            file << "bit,summer,sent,summer_mv,data,error\n";
            for (const Sample& sample : prbs_samples(parameters, settings, centre.instant_ps))
                file << sample.bit_index << "," << (sample.summer == even ? "even" : "odd") << "," << sample.sent << ","
                     << 1e3 * sample.volts << "," << sample.data << "," << sample.error << "\n";
            if (!file) throw std::runtime_error("cannot write " + options.samples_out);
        }

        return 0;
    } catch (const ParameterError& error) {
        std::fprintf(stderr, "paceq_model: parameter file: %s\n", error.what());
        return 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "paceq_model: %s\n", error.what());
        return 1;
    }
}
