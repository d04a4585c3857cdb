#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <memory>
#include <optional>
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
    bool sensitivity = true;
};

const char* usage =
    "usage: paceq_model --params FILE [--channel default | --channel loss:A,B,L | --channel step:FILE]\n"
    "                   [--seed N] [--noise-mv X] [--jitter-ps X] [--settings-out FILE] [--trace-out FILE]\n"
    "                   [--samples-out FILE] [--bathtub-out FILE] [--bits N] [--sensitivity yes|no]\n";

constexpr double target_log10 = -12;
constexpr double sensitivity_resolution_mv = 2;
constexpr double sensitivity_step_mv = 20;

double finite_number(const std::string& flag, const std::string& value)
{
    size_t used = 0;
    double number = 0;
    try {
        number = std::stod(value, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != value.size() || !std::isfinite(number))
        throw std::invalid_argument(flag + " needs a finite number, not " + value);
    return number;
}

long whole_number(const std::string& flag, const std::string& value)
{
    double number = finite_number(flag, value);
    if (number != std::floor(number) || std::abs(number) > 1e15) throw std::invalid_argument(flag + " needs a whole number, not " + value);
    return static_cast<long>(number);
}

Options parse(int argc, char** argv)
{
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string flag = argv[i];
        if (i + 1 >= argc) throw std::invalid_argument("missing value after " + flag);
        std::string value = argv[++i];
        if (flag == "--params") options.parameters = value;
        else if (flag == "--channel") options.channel = value;
        else if (flag == "--seed") options.seed = whole_number(flag, value);
        else if (flag == "--noise-mv") options.noise_mv = finite_number(flag, value);
        else if (flag == "--jitter-ps") options.jitter_ps = finite_number(flag, value);
        else if (flag == "--settings-out") options.settings_out = value;
        else if (flag == "--trace-out") options.trace_out = value;
        else if (flag == "--samples-out") options.samples_out = value;
        else if (flag == "--bathtub-out") options.bathtub_out = value;
        else if (flag == "--bits") options.bits = whole_number(flag, value);
        else if (flag == "--sensitivity") {
            if (value != "yes" && value != "no") throw std::invalid_argument("--sensitivity takes yes or no, not " + value);
            options.sensitivity = value == "yes";
        }
        else throw std::invalid_argument("unknown option " + flag);
    }
    if (options.parameters.empty()) throw std::invalid_argument("--params is required");
    if (options.noise_mv < 0 || options.jitter_ps < 0 || options.bits < 16)
        throw std::invalid_argument("noise and jitter must not be negative and --bits at least 16");
    if (options.channel.rfind("pulse:", 0) == 0)
        throw std::invalid_argument("--channel pulse: is gone; a channel file is a step response, given as --channel step:FILE");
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
        if (!(fields >> a >> comma1 >> b >> comma2 >> length) || comma1 != ',' || comma2 != ',' || (fields >> rest) ||
            !std::isfinite(a) || !std::isfinite(b) || !std::isfinite(length))
            throw std::invalid_argument("--channel loss:A,B,L needs three numbers");
        apply_channel(parameters, loss_impulse(a, b, length, parameters.step_ps), 0.0);
    } else if (channel.rfind("step:", 0) == 0) {
        double start_ps = 0;
        auto impulse = step_file_impulse(channel.substr(5), parameters.step_ps, start_ps);
        apply_channel(parameters, impulse, start_ps);
    } else {
        throw std::invalid_argument("unknown channel " + channel);
    }
    for (int summer = 0; summer < 2; ++summer)
        for (int code = 0; code < code_count; ++code)
            check_cover(parameters.pulse[summer][code], parameters.unit_interval_ps,
                        "pulse through the channel at code " + std::to_string(code));
}

void configure(Receiver& receiver, const Options& options, double amplitude)
{
    receiver.link.noise_volts = options.noise_mv * 1e-3;
    receiver.link.jitter_ps = options.jitter_ps;
    receiver.link.amplitude = amplitude;
}

// Word clocks from reset to TRACK, or -1 when the sequencer stops elsewhere. The sensitivity
// search also stops at a sweep that found no eligible code, because its signal never changes.
long train(Receiver& receiver, bool stop_at_retry = false)
{
    constexpr long limit = 400000;
    receiver.reset();
    long start = receiver.word_clock();
    long taken = receiver.run_until(
        [&] {
            int state = receiver.state();
            return state == track || state == fail || (stop_at_retry && state == retry_wait_state) ||
                   (receiver.status() & (status::cal_fail | status::shut_eye));
        },
        limit);
    if (taken < 0 || receiver.state() != track || (receiver.status() & (status::cal_fail | status::shut_eye))) return -1;
    return receiver.word_clock() - start;
}

std::string stop_text(Receiver& receiver)
{
    char text[96];
    std::snprintf(text, sizeof text, "state %s (status 0x%x)", state_name(receiver.state()), receiver.status());
    return text;
}

// TRAINING
// Training at the pulse peak, the eye centre at the codes it leaves, and retraining there. A
// training that fails is a result, not an error. early stops at the first failed training, for the
// sensitivity search.
struct Training {
    std::unique_ptr<Receiver> first;
    std::unique_ptr<Receiver> receiver;  // at the eye centre
    Centre centre{};
    bool first_trained = false;
    long word_clocks = -1;  // of the training at the centre
};

Training train_twice(const Parameters& parameters, const Options& options, double amplitude, bool early,
                     bool tracing = false)
{
    Training training;
    double peak_ps = pulse_peak_ps(parameters.pulse[even][0]);
    training.first = std::make_unique<Receiver>(parameters, peak_ps, options.seed);
    configure(*training.first, options, amplitude);
    training.first_trained = train(*training.first, early) >= 0;
    if (early && !training.first_trained) return training;
    training.first->run(256);
    training.centre = find_centre(parameters, training.first->settings(), peak_ps, amplitude);

    training.receiver = std::make_unique<Receiver>(parameters, training.centre.instant_ps, options.seed);
    configure(*training.receiver, options, amplitude);
    training.receiver->tracing = tracing;
    training.word_clocks = train(*training.receiver, early);
    return training;
}

// SENSITIVITY
// The whole procedure at a link amplitude, and the statistical rate at its centre with the stated
// noise and jitter.
bool link_holds(const Parameters& parameters, const Options& options, double amplitude)
{
    Training training = train_twice(parameters, options, amplitude, true);
    if (!training.first_trained || training.word_clocks < 0) return false;
    Receiver& receiver = *training.receiver;
    receiver.run(64);
    if (receiver.read(reg::status) & (status::cal_fail | status::shut_eye)) return false;
    StatisticalEye eye(parameters, receiver.settings(), training.centre.instant_ps, options.noise_mv * 1e-3,
                       options.jitter_ps, amplitude);
    return eye.log10_rate(training.centre.instant_ps) <= target_log10;
}

// Steps down from the nominal EMF, which must hold, to the first swing that fails, then bisection
// between it and the last that held. Near the signal check's threshold a training can fail at one
// swing and hold at a smaller one, so a bisection from no signal could land below a failing swing.
double sensitivity_mvppd(const Parameters& parameters, const Options& options)
{
    const double nominal_mv = 1e3 * parameters.pulse_emf_vppd;
    double failing = 0, holding = 1;
    const double step = sensitivity_step_mv / nominal_mv;
    for (double amplitude = 1 - step; amplitude > 0; amplitude -= step) {
        if (!link_holds(parameters, options, amplitude)) {
            failing = amplitude;
            break;
        }
        holding = amplitude;
    }
    while ((holding - failing) * nominal_mv > sensitivity_resolution_mv) {
        double middle = 0.5 * (failing + holding);
        (link_holds(parameters, options, middle) ? holding : failing) = middle;
    }
    return holding * nominal_mv;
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
        const double noise_volts = options.noise_mv * 1e-3;

        // TRAINING
        // A failed training prints trained = 0 with the codes the logic holds, and every figure that
        // rests on the training is left out.
        Training training = train_twice(parameters, options, 1, false, !options.trace_out.empty());
        Receiver& first = *training.first;
        Receiver& receiver = *training.receiver;
        const Centre& centre = training.centre;
        bool first_trained = training.first_trained;
        long training_word_clocks = training.word_clocks;
        if (!first_trained)
            std::fprintf(stderr, "paceq_model: training at the pulse peak ended in %s\n", stop_text(first).c_str());
        if (training_word_clocks < 0)
            std::fprintf(stderr, "paceq_model: training at the eye centre ended in %s\n", stop_text(receiver).c_str());
        receiver.run(64);
        receiver.clear_errors();
        receiver.run((options.bits + 15) / 16);
        double training_seconds = double(std::clock() - cpu_start) / CLOCKS_PER_SEC;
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
        bool trained = first_trained && training_word_clocks >= 0 && !(status_word & (status::cal_fail | status::shut_eye));
        if (!trained)
            std::fprintf(stderr, "paceq_model: the lane is not trained (status 0x%x at the end), so no eye, margin, rate, "
                                 "latency, instant or sensitivity is printed\n", status_word);

        // FIGURES OF A TRAINED LANE
        Eye prbs_eye;
        Centre recheck{};
        std::array<double, 2> statistical_eye{};
        double horizontal_margin = 0, rate_log10 = 0;
        std::optional<double> latency, sensitivity;
        StatisticalEye statistics(parameters, settings, centre.instant_ps, noise_volts, options.jitter_ps);
        if (trained) {
            prbs_eye = measure_eye(parameters, settings, centre.instant_ps);
            recheck = find_centre(parameters, settings, centre.instant_ps);
            for (int summer = 0; summer < 2; ++summer) statistical_eye[summer] = statistics.opening(summer, target_log10);
            horizontal_margin = statistics.horizontal_margin(target_log10);
            rate_log10 = statistics.log10_rate(centre.instant_ps);

            // Latency is measured by placing received words against the bytes fed; with no word
            // placed it has no figure, and the latency row finds none.
            auto latency_cycles = receiver.latency.worst_cycles();
            if (latency_cycles)
                latency = latency_word_clocks(*latency_cycles, parameters, centre.instant_ps);
            else
                std::fprintf(stderr, "paceq_model: no received word in TRACK could be placed against the bytes fed to "
                                     "the logic, so the latency is not printed\n");

            // Runs that need no sensitivity (the lane's own training, the 18 dB estimate) skip its search.
            if (options.sensitivity && rate_log10 <= target_log10)
                sensitivity = sensitivity_mvppd(parameters, options);
            else if (options.sensitivity)
                std::fprintf(stderr, "paceq_model: the rate at the nominal EMF is above 1e-12, so no sensitivity is printed\n");
        }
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
        if (trained) {
            print("instant_ps", centre.instant_ps);
            print("eye_left_ps", recheck.left_ps);
            print("eye_right_ps", recheck.right_ps);
            print("eye_open", recheck.open);
            print("eye_even_mv", 1e3 * statistical_eye[even]);
            print("eye_odd_mv", 1e3 * statistical_eye[odd]);
            print("eye_prbs_even_mv", 1e3 * prbs_eye.height[even]);
            print("eye_prbs_odd_mv", 1e3 * prbs_eye.height[odd]);
            print("hmargin_ui", horizontal_margin);
            print("ber_log10", rate_log10);
            if (latency) print("latency_word_clocks", *latency);
            if (sensitivity) print("sensitivity_mvppd", *sensitivity);
        }
        print("trained", trained);
        if (trained) print("training_word_clocks", training_word_clocks);
        print("bits_per_cpu_second", (first.bits() + receiver.bits()) / training_seconds);
        print("cpu_seconds", cpu_seconds);
        print("state", receiver.state());
        print("cal_fail", (status_word & status::cal_fail) != 0);
        print("shut_eye", (status_word & status::shut_eye) != 0);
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
        // The settings file names no instant for a lane that is not trained.
        if (!options.settings_out.empty()) {
            std::ofstream file(options.settings_out);
            file << "eq_code = " << settings.eq_code << "\n";
            for (int j = 0; j < tap_count; ++j) file << "tap" << j + 1 << " = " << settings.taps[j] << "\n";
            const char* names[] = {"threshold_data_even", "threshold_data_odd", "threshold_error_even", "threshold_error_odd"};
            for (int slicer = 0; slicer < 4; ++slicer) file << names[slicer] << " = " << settings.thresholds[slicer] << "\n";
            if (trained) {
                char instant[64];
                std::snprintf(instant, sizeof instant, "%.1f", centre.instant_ps);
                file << "instant_ps = " << instant << "\n";
            }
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
        if (!options.bathtub_out.empty() && trained) {
            std::ofstream file(options.bathtub_out);
            file << "# " << options.noise_mv << " mV rms noise, " << options.jitter_ps << " ps rms jitter\n";
            file << "offset_ui,log10_rate\n";
            for (const BathtubPoint& point : statistics.bathtub())
                file << point.offset_ui << "," << point.log10_rate << "\n";
            if (!file) throw std::runtime_error("cannot write " + options.bathtub_out);
        }
        if (!options.samples_out.empty() && trained) {
            std::ofstream file(options.samples_out);
            file << "bit,summer,sent,summer_mv,data,error\n";
            for (const Sample& sample : prbs_samples(parameters, settings, centre.instant_ps))
                file << sample.bit_index << "," << (sample.summer == even ? "even" : "odd") << "," << sample.sent << ","
                     << 1e3 * sample.volts << "," << sample.data << "," << sample.error << "\n";
            if (!file) throw std::runtime_error("cannot write " + options.samples_out);
        }
        if (!trained && !(options.bathtub_out.empty() && options.samples_out.empty()))
            std::fprintf(stderr, "paceq_model: no bathtub or samples file is written for a lane that is not trained\n");

        return 0;
    } catch (const ParameterError& error) {
        std::fprintf(stderr, "paceq_model: parameter file: %s\n", error.what());
        return 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "paceq_model: %s\n", error.what());
        return 1;
    }
}
