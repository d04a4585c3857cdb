#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <string>
#include <vector>

#include "measure.hpp"
#include "receiver.hpp"

using namespace paceq;

namespace {

// CASE BOOKKEEPING
struct Case {
    std::string name;
    int failures = 0;

    void check(bool condition, const std::string& what)
    {
        std::printf("  %s %s\n", condition ? "pass" : "FAIL", what.c_str());
        if (!condition) ++failures;
    }
};

int total_failures = 0;
int total_cases = 0;

void finish(const Case& result)
{
    std::printf("case %s: %d failed\n", result.name.c_str(), result.failures);
    total_failures += result.failures;
    ++total_cases;
}

// COMMON STEPS
constexpr long training_limit = 120000;  // word clocks

struct Bench {
    Parameters parameters;
    double instant_ps;
};

std::unique_ptr<Receiver> start(const Parameters& parameters, double instant_ps, std::uint64_t seed = 1)
{
    auto receiver = std::make_unique<Receiver>(parameters, instant_ps, seed);
    receiver->link.noise_volts = 1e-3;
    receiver->reset();
    return receiver;
}

bool reach(Receiver& receiver, int state, long limit = training_limit)
{
    return receiver.run_until([&] { return receiver.state() == state; }, limit) >= 0;
}

bool stopped(Receiver& receiver)
{
    return receiver.state() == track || receiver.state() == fail;
}

struct CodeRecord {
    int level, tap1, tap2, tap3;
    bool eligible, full_scale;
};

std::vector<CodeRecord> records(Receiver& receiver)
{
    std::vector<CodeRecord> result;
    for (int code = 0; code < code_count; ++code) {
        unsigned record = receiver.read(reg::code_record + code);
        unsigned taps = receiver.read(reg::code_taps + code);
        result.push_back({int(record & 0x7f), decode_sign_magnitude((record >> 8) & 0x3f, 5),
                          decode_sign_magnitude(taps & 0x3f, 5), decode_sign_magnitude((taps >> 8) & 0x3f, 5),
                          bool((record >> 14) & 1), bool((record >> 15) & 1)});
    }
    return result;
}

// The code that CHOOSE must keep: the largest level inside the bound (lowest code on a tie),
// else the eligible code with the smallest |tap1|, else none.
int expected_choice(const std::vector<CodeRecord>& codes, int bound, bool& no_code)
{
    int best = -1;
    for (int code = 0; code < code_count; ++code)
        if (codes[code].eligible && std::abs(codes[code].tap1) <= bound && (best < 0 || codes[code].level > codes[best].level))
            best = code;
    no_code = false;
    if (best >= 0) return best;
    for (int code = 0; code < code_count; ++code)
        if (codes[code].eligible && (best < 0 || std::abs(codes[code].tap1) < std::abs(codes[best].tap1))) best = code;
    no_code = best >= 0;
    return best;
}

// Level and taps averaged over a stretch of TRACK, rounded
struct Average {
    int level;
    std::array<int, tap_count> taps;
};

Average average(Receiver& receiver, long word_clocks)
{
    double level = 0;
    std::array<double, tap_count> taps{};
    for (long i = 0; i < word_clocks; ++i) {
        receiver.run(1);
        level += receiver.level();
        for (int j = 0; j < tap_count; ++j) taps[j] += receiver.settings().taps[j];
    }
    Average result;
    result.level = static_cast<int>(std::lround(level / word_clocks));
    for (int j = 0; j < tap_count; ++j) result.taps[j] = static_cast<int>(std::lround(taps[j] / word_clocks));
    return result;
}

// A parameter set whose every code carries the pulses of one code, so the sweep sees that code alone
Parameters alone(const Parameters& parameters, int code)
{
    Parameters result = parameters;
    for (int summer = 0; summer < 2; ++summer)
        for (auto& pulse : result.pulse[summer]) pulse = parameters.pulse[summer][code];
    return result;
}

bool within_one(const Average& a, const Average& b)
{
    bool close = std::abs(a.level - b.level) <= 1;
    for (int j = 0; j < tap_count; ++j) close = close && std::abs(a.taps[j] - b.taps[j]) <= 1;
    return close;
}

std::string describe(const Average& a)
{
    return "level " + std::to_string(a.level) + ", taps " + std::to_string(a.taps[0]) + " " + std::to_string(a.taps[1]) +
           " " + std::to_string(a.taps[2]);
}

bool safe_outputs(const Settings& settings)
{
    return settings.eq_code == 0 && settings.taps == std::array<int, 3>{0, 0, 0} &&
           settings.thresholds == std::array<int, 4>{0, 0, 0, 0} && !settings.cal;
}

std::array<int, 4> trims(Receiver& receiver)
{
    unsigned data = receiver.read(reg::trim_data);
    unsigned error = receiver.read(reg::trim_error);
    return {decode_sign_magnitude(data & 0xff, 7), decode_sign_magnitude(data >> 8, 7),
            decode_sign_magnitude(error & 0xff, 7), decode_sign_magnitude(error >> 8, 7)};
}

// Status bits seen set at any word clock of a run, and word clocks spent in TRACK
struct Watch {
    unsigned status = 0;
    long in_track = 0;
    long trained = 0;  // in TRACK with neither cal_fail nor shut_eye
};

void watch(Receiver& receiver, Watch& seen)
{
    receiver.on_word_clock = [&seen](Receiver& r) {
        seen.status |= r.status();
        if (r.state() == track) {
            ++seen.in_track;
            if (!(r.status() & (status::cal_fail | status::shut_eye))) ++seen.trained;
        }
    };
}

// A narrow lobe at the instant lifts the main cursor of one code to a share of the error slicer's
// range and leaves every other cursor as measured.
void lift_main_cursor(Parameters& parameters, double instant_ps, int code, double share)
{
    const double half_width = 0.9 * parameters.unit_interval_ps;
    Link probe(parameters, instant_ps);
    for (int summer = 0; summer < 2; ++summer) {
        auto& pulse = parameters.pulse[summer][code];
        double lift = share * parameters.threshold(error_even, threshold_full_scale) - probe.cursor(summer, code, 0);
        for (size_t n = 0; n < pulse.volts.size(); ++n) {
            double distance = std::abs(pulse.start_ps + n * pulse.step_ps - instant_ps);
            pulse.volts[n] += lift * std::max(0.0, 1 - distance / half_width);
        }
    }
}

// CASES
void training(const Bench& bench)
{
    Case result{"training"};
    auto receiver = start(bench.parameters, bench.instant_ps);
    receiver->run_until([&] { return stopped(*receiver); }, training_limit);
    result.check(receiver->state() == track, std::string("reaches TRACK (state ") + state_name(receiver->state()) + ")");
    result.check(!(receiver->status() & status::cal_fail), "no cal_fail");

    auto trim = trims(*receiver);
    for (int slicer = 0; slicer < 4; ++slicer) {
        double residual = bench.parameters.threshold(slicer, trim[slicer]) - bench.parameters.offset[slicer];
        double step = bench.parameters.threshold(slicer, 1) - bench.parameters.threshold(slicer, 0);
        result.check(std::abs(residual) <= 1.25 * std::abs(step),
                     "slicer " + std::to_string(slicer) + " trimmed to its offset within a step (" +
                         std::to_string(1e3 * residual) + " mV)");
    }

    receiver->run(256);
    receiver->clear_errors();
    unsigned errors_before = receiver->read(reg::error_count);
    receiver->run(4096);
    unsigned status_word = receiver->read(reg::status);
    unsigned errors_after = receiver->read(reg::error_count);
    result.check(status_word & status::prbs_lock, "prbs_lock");
    result.check(!(status_word & (status::shut_eye | status::full_scale_tracking | status::sweep_restarted)),
                 "shut_eye, full_scale_tracking and sweep_restarted clear");
    result.check(errors_after == errors_before, "no PRBS error over 65536 bits (" + std::to_string(errors_after) + ")");
    result.check(receiver->decision_errors == 0 && receiver->compared_bits >= 65536,
                 "no decision error in the model (" + std::to_string(receiver->decision_errors) + " of " +
                     std::to_string(receiver->compared_bits) + ")");

    auto codes = records(*receiver);
    bool no_code = false;
    int expected = expected_choice(codes, tap_full_scale, no_code);
    int kept = receiver->read(reg::kept_code) & 0xf;
    result.check(kept == expected && !no_code, "kept code " + std::to_string(kept) + " has the largest eligible level");
    result.check(receiver->settings().eq_code == kept, "eq_code follows the kept code");
    result.check(measure_eye(bench.parameters, receiver->settings(), bench.instant_ps).opening() > 0,
                 "eye open at the trained settings");
    finish(result);
}

void calibration_fails(const Bench& bench)
{
    Case result{"calibration_fails"};
    Parameters parameters = bench.parameters;
    double range = parameters.threshold(data_odd, threshold_full_scale);
    parameters.offset[data_odd] = 1.2 * range;
    auto receiver = start(parameters, bench.instant_ps);
    receiver->write(reg::cal_timeout, 8000);
    receiver->write(reg::control, 0x3);
    receiver->run_until([&] { return stopped(*receiver); }, 40000);
    unsigned status_word = receiver->status();
    result.check(receiver->state() == fail, std::string("stops in FAIL (state ") + state_name(receiver->state()) + ")");
    result.check(status_word & status::cal_fail, "cal_fail");
    result.check(status_word & status::trim_end, "trim_end");
    result.check(!(status_word & status::timeout), "no timeout");
    receiver->run(2000);
    result.check(receiver->state() == fail, "stays in FAIL");
    result.check(safe_outputs(receiver->settings()), "outputs at safe values");
    finish(result);
}

void calibration_timeout(const Bench& bench)
{
    Case result{"calibration_timeout"};
    Parameters parameters = bench.parameters;
    double range = parameters.threshold(data_even, threshold_full_scale);
    parameters.offset[data_even] = 0.4 * range;

    auto receiver = start(parameters, bench.instant_ps);
    receiver->write(reg::cal_timeout, 100);
    receiver->write(reg::control, 0x3);
    receiver->run_until([&] { return stopped(*receiver); }, 40000);
    unsigned status_word = receiver->status();
    result.check(receiver->state() == fail, std::string("stops in FAIL (state ") + state_name(receiver->state()) + ")");
    result.check(status_word & status::cal_fail, "cal_fail");
    result.check(status_word & status::timeout, "timeout");
    result.check(!(status_word & status::trim_end), "no trim_end");
    receiver->run(4);
    result.check(safe_outputs(receiver->settings()), "outputs at safe values");

    auto patient = start(parameters, bench.instant_ps);
    patient->write(reg::cal_timeout, 4000);
    patient->write(reg::control, 0x3);
    patient->run_until([&] { return patient->state() >= sweep_settle || stopped(*patient); }, 40000);
    result.check(!(patient->status() & status::cal_fail), "the same offset calibrates with a longer time-out");
    finish(result);
}

void register_access(const Bench& bench)
{
    Case result{"register_access"};
    auto receiver = start(bench.parameters, bench.instant_ps);
    receiver->write(reg::control, 0x0);

    struct Writable {
        int address;
        unsigned value;
    };
    const Writable writable[] = {{reg::cal_timeout, 777},  {reg::cal_settle, 33},     {reg::code_settle, 9},
                                 {reg::adapt_words, 555},  {reg::majority_words, 7},  {reg::min_ones, 300},
                                 {reg::min_level, 100},    {reg::tap1_bound, 17},     {reg::retry_wait, 2222},
                                 {reg::cal_step_words, 3}, {reg::lock_timeout, 999}};
    for (const auto& entry : writable) {
        receiver->write(entry.address, entry.value);
        unsigned back = receiver->read(entry.address);
        char what[96];
        std::snprintf(what, sizeof what, "register 0x%02x reads back %u (%u)", entry.address, entry.value, back);
        result.check(back == entry.value, what);
    }
    result.check(!(receiver->read(reg::status) & status::write_refused), "legal writes leave write_refused clear");

    receiver->write(reg::control, 0x4);
    result.check(receiver->read(reg::control) == 0x4, "control reads back freeze");
    receiver->write(reg::control, 0x3);
    result.check(receiver->read(reg::control) == 0x1, "restart reads 0");

    for (int address = 0x16; address <= 0x1f; ++address) {
        receiver->write(reg::control, 0x1);
        receiver->write(address, 0x1234);
        char what[96];
        std::snprintf(what, sizeof what, "reserved 0x%02x reads 0 and refuses a write", address);
        result.check(receiver->read(address) == 0 && (receiver->read(reg::status) & status::write_refused), what);
    }
    receiver->write(reg::control, 0x1);
    result.check(!(receiver->read(reg::status) & status::write_refused), "a write to control clears write_refused");

    const Writable out_of_range[] = {{reg::tap1_bound, 40}, {reg::majority_words, 0}, {reg::min_level, 200},
                                     {reg::cal_step_words, 256}, {reg::cal_timeout, 0}};
    for (const auto& entry : out_of_range) {
        unsigned before = receiver->read(entry.address);
        receiver->write(reg::control, 0x1);
        receiver->write(entry.address, entry.value);
        char what[96];
        std::snprintf(what, sizeof what, "0x%02x refuses %u and keeps %u", entry.address, entry.value, before);
        result.check(receiver->read(entry.address) == before && (receiver->read(reg::status) & status::write_refused), what);
    }

    for (int address : {reg::status, reg::level, reg::kept_code, reg::code_record + 3, reg::code_taps + 9}) {
        receiver->write(reg::control, 0x1);
        receiver->write(address, 0x0001);
        char what[96];
        std::snprintf(what, sizeof what, "read-only 0x%02x refuses a write", address);
        result.check(receiver->read(reg::status) & status::write_refused, what);
    }
    finish(result);
}

void no_signal_then_signal(const Bench& bench)
{
    Case result{"no_signal_then_signal"};
    auto receiver = start(bench.parameters, bench.instant_ps);
    receiver->link.amplitude = 0;
    bool waiting = reach(*receiver, retry_wait_state);
    result.check(waiting, "reaches RETRY_WAIT with the line idle");
    result.check(receiver->status() & status::none_eligible, "none_eligible");
    result.check(receiver->read(reg::eligible) == 0, "no code eligible");
    receiver->run(64);
    Settings held = receiver->settings();
    result.check(held.eq_code == 0 && held.taps == std::array<int, 3>{0, 0, 0}, "code 0 and zero taps held");

    receiver->link.amplitude = 1;
    receiver->run_until([&] { return stopped(*receiver); }, training_limit);
    result.check(receiver->state() == track, std::string("trains once the signal appears (state ") +
                                                 state_name(receiver->state()) + ")");
    result.check(!(receiver->status() & status::none_eligible), "none_eligible cleared by the new sweep");
    receiver->run(512);
    unsigned errors_before = receiver->read(reg::error_count);
    receiver->run(1024);
    result.check((receiver->read(reg::status) & status::prbs_lock) && receiver->read(reg::error_count) == errors_before,
                 "prbs_lock without errors");
    finish(result);
}

void level_full_scale(const Bench& bench)
{
    Case result{"level_full_scale"};

    // The top four codes get a narrow lobe added at the instant, which lifts their main cursor
    // 15% beyond the error slicer's range and leaves every other cursor, and so the taps, as
    // measured. The lower codes keep their pulses, so that an eligible code remains.
    constexpr int first_scaled = code_count - 4;
    Parameters parameters = bench.parameters;
    for (int code = first_scaled; code < code_count; ++code) lift_main_cursor(parameters, bench.instant_ps, code, 1.15);

    auto receiver = start(parameters, bench.instant_ps);
    receiver->run_until([&] { return stopped(*receiver) || receiver->state() == retry_wait_state; }, training_limit);
    auto codes = records(*receiver);
    unsigned eligible = receiver->read(reg::eligible);
    unsigned full_scale = receiver->read(reg::full_scale);
    int kept = receiver->read(reg::kept_code) & 0xf;

    int at_full_scale = 0;
    bool flagged = true;
    for (int code = 0; code < code_count; ++code) {
        bool full = codes[code].level == threshold_full_scale || std::abs(codes[code].tap1) == tap_full_scale ||
                    std::abs(codes[code].tap2) == tap_full_scale || std::abs(codes[code].tap3) == tap_full_scale;
        at_full_scale += codes[code].level == threshold_full_scale;
        flagged = flagged && (!full || (((full_scale >> code) & 1) && !((eligible >> code) & 1)));
    }
    result.check(codes[code_count - 1].level == threshold_full_scale, "the top code's level reaches 127");
    result.check(at_full_scale > 0 && flagged, "every code at full scale is flagged and not eligible (" +
                                                    std::to_string(at_full_scale) + " at level 127)");
    result.check(receiver->state() == track, std::string("trains on a code below full scale (state ") +
                                                 state_name(receiver->state()) + ")");
    result.check(!((full_scale >> kept) & 1) && ((eligible >> kept) & 1) && codes[kept].level < threshold_full_scale &&
                     kept < first_scaled,
                 "kept code " + std::to_string(kept) + " not flagged, below level 127 and below the scaled codes");
    finish(result);
}

void calibration_with_data(const Bench& bench)
{
    Case result{"calibration_with_data"};

    // The cal_leak row allows 1 mV of data at the summer while cal is asserted.
    auto quiet = start(bench.parameters, bench.instant_ps, 7);
    quiet->link.amplitude = 0;
    bool quiet_done = reach(*quiet, cal_settle_state, 40000);
    auto busy = start(bench.parameters, bench.instant_ps, 7);
    busy->link.cal_leak = 1e-3;
    bool busy_done = reach(*busy, cal_settle_state, 40000);
    result.check(quiet_done && busy_done, "both calibrations finish");

    auto quiet_trims = trims(*quiet);
    auto busy_trims = trims(*busy);
    for (int slicer = 0; slicer < 4; ++slicer)
        result.check(std::abs(quiet_trims[slicer] - busy_trims[slicer]) <= 1,
                     "slicer " + std::to_string(slicer) + " trim " + std::to_string(busy_trims[slicer]) +
                         " with data, " + std::to_string(quiet_trims[slicer]) + " quiet");
    finish(result);
}

void tap_one_bound(const Bench& bench)
{
    Case result{"tap_one_bound"};

    // The bound must fall below the tap one of the freely kept code, so the case samples later
    // than the centre where the kept code's first postcursor is too small for that. The search
    // over instants is bounded by count.
    double instant = bench.instant_ps;
    int free_tap1 = 0;
    bool found = false;
    for (int step = 0; step <= 6 && !found; ++step) {
        instant = bench.instant_ps + step * 0.05 * bench.parameters.unit_interval_ps;
        auto free = start(bench.parameters, instant);
        free->run_until([&] { return stopped(*free); }, training_limit);
        if (free->state() != track) continue;
        auto codes = records(*free);
        int kept = free->read(reg::kept_code) & 0xf;
        free_tap1 = std::abs(codes[kept].tap1);
        found = free_tap1 >= 3;
    }
    result.check(found, "free run keeps a code with |tap1| of 3 or more within 0.3 UI after the centre (" +
                            std::to_string(static_cast<int>(instant)) + " ps, |tap1| " + std::to_string(free_tap1) + ")");

    for (int bound : {std::max(free_tap1 - 2, 1), 0}) {
        std::string label = "bound " + std::to_string(bound) + ": ";
        auto bounded = start(bench.parameters, instant);
        bounded->write(reg::tap1_bound, bound);
        bounded->write(reg::control, 0x3);
        bounded->run_until([&] { return stopped(*bounded); }, training_limit);
        result.check(bounded->state() == track, label + "reaches TRACK");

        auto codes = records(*bounded);
        bool expect_no_code = false;
        int expected = expected_choice(codes, bound, expect_no_code);
        int kept = bounded->read(reg::kept_code) & 0xf;
        bool no_code = bounded->read(reg::status) & status::no_code;
        result.check(kept == expected, label + "kept code " + std::to_string(kept) + ", rule gives " + std::to_string(expected));
        result.check(no_code == expect_no_code, label + "no_code " + std::to_string(no_code) + " as the records give");

        bounded->run(256);
        Average trained = average(*bounded, 2048);
        auto reference = start(alone(bench.parameters, kept), instant);
        reference->run_until([&] { return stopped(*reference); }, training_limit);
        reference->run(256);
        Average single = average(*reference, 2048);
        result.check(within_one(trained, single),
                     label + describe(trained) + " against " + describe(single) + " trained at code " + std::to_string(kept) + " alone");
    }
    finish(result);
}

void wait_after_cal(const Bench& bench)
{
    Case result{"wait_after_cal"};
    constexpr unsigned settle = 40;
    auto receiver = start(bench.parameters, bench.instant_ps);
    receiver->monitor_level = false;
    receiver->write(reg::cal_settle, settle);
    receiver->write(reg::control, 0x3);

    long in_settle = 0;
    std::vector<Settings> held;
    receiver->on_word_clock = [&](Receiver& r) {
        if (r.state() == cal_settle_state) {
            ++in_settle;
            held.push_back(r.settings());
        }
    };
    reach(*receiver, sweep_settle, 40000);
    receiver->on_word_clock = nullptr;

    result.check(std::labs(in_settle - long(settle)) <= 1,
                 "CAL_SETTLE lasts " + std::to_string(in_settle) + " word clocks for cal_settle " + std::to_string(settle));
    bool still = held.size() > 2;
    for (size_t i = 2; i < held.size(); ++i)
        still = still && held[i].taps == held[1].taps && held[i].thresholds == held[1].thresholds && !held[i].cal;
    result.check(still, "taps and thresholds hold still through CAL_SETTLE");
    finish(result);
}

void majority_255(const Bench& bench)
{
    Case result{"majority_255"};

    // Each level step of the signal check takes majority_words + 6 word clocks. With few votes a
    // code, no code can reach full scale that did not at the reset length, so every code eligible
    // there must be eligible here.
    auto receiver = start(bench.parameters, bench.instant_ps);
    receiver->run_until([&] { return stopped(*receiver); }, training_limit);
    unsigned reference = receiver->read(reg::eligible);
    receiver->write(reg::majority_words, 255);
    receiver->write(reg::control, 0x3);
    receiver->run(64);
    receiver->run_until([&] { return stopped(*receiver) || receiver->state() == retry_wait_state; }, training_limit);
    result.check(receiver->state() == track, std::string("reaches TRACK (state ") + state_name(receiver->state()) + ")");
    unsigned eligible = receiver->read(reg::eligible);
    char what[96];
    std::snprintf(what, sizeof what, "eligible codes 0x%04x hold those at majority_words 4 (0x%04x)", eligible, reference);
    result.check(reference != 0 && (eligible & reference) == reference, what);
    receiver->run(2048);
    unsigned status_word = receiver->read(reg::status);
    result.check((status_word & status::prbs_lock) && !(status_word & (status::shut_eye | status::timeout)),
                 "prbs_lock without shut_eye or timeout");
    finish(result);
}

void full_scale_in_tracking(const Bench& bench)
{
    Case result{"full_scale_in_tracking"};

    // A weak tap-2 DAC during TRACK needs a tap 2 far beyond full scale, as a lossier line would.
    auto receiver = start(bench.parameters, bench.instant_ps);
    receiver->run_until([&] { return stopped(*receiver); }, training_limit);
    result.check(receiver->state() == track, std::string("reaches TRACK (state ") + state_name(receiver->state()) + ")");
    receiver->run(2048);
    result.check(!(receiver->read(reg::status) & status::full_scale_tracking), "full_scale_tracking clear at the trained taps");

    for (auto& table : receiver->parameters().tap_table)
        for (auto& volts : table[1]) volts *= 0.2;
    long at_full_scale = 0;
    receiver->on_word_clock = [&](Receiver& r) { at_full_scale += std::abs(r.settings().taps[1]) == tap_full_scale; };
    receiver->run(4096);
    receiver->on_word_clock = nullptr;
    unsigned status_word = receiver->read(reg::status);
    result.check(at_full_scale > 2048, "tap 2 at full scale for " + std::to_string(at_full_scale) + " of 4096 word clocks");
    result.check(receiver->state() == track && !(status_word & status::shut_eye), "stays in TRACK without shut_eye");
    result.check(status_word & status::full_scale_tracking, "full_scale_tracking set");
    finish(result);
}

void full_scale_count(const Bench& bench)
{
    Case result{"full_scale_count"};

    // A weak tap-2 DAC puts tap 2 near full scale at some of the sweep's codes. The flag must
    // follow the time at full scale over each code's adaptation (an eighth of adapt_words), not
    // its last value. The scalings are tried in turn until a code dithers against full scale.
    const long eighth = 1024 / 8, margin = 8;
    int wrong = 0, by_count = 0;
    for (double scale : {0.42, 0.38, 0.46, 0.34, 0.5}) {
        if (by_count > 0) break;
        Parameters parameters = bench.parameters;
        for (auto& table : parameters.tap_table)
            for (auto& volts : table[1]) volts *= scale;
        auto receiver = start(parameters, bench.instant_ps);
        std::array<long, code_count> at_full_scale{};
        receiver->on_word_clock = [&](Receiver& r) {
            if (r.state() != sweep_adapt) return;
            bool full = r.level() == threshold_full_scale;
            for (int tap : r.settings().taps) full = full || std::abs(tap) == tap_full_scale;
            at_full_scale[r.settings().eq_code] += full;
        };
        receiver->run_until([&] { return receiver->state() == choose; }, training_limit);
        receiver->on_word_clock = nullptr;
        auto codes = records(*receiver);
        unsigned full_scale = receiver->read(reg::full_scale);

        std::printf("    tap-2 DAC at %.2f, word clocks at full scale:", scale);
        for (int code = 0; code < code_count; ++code) {
            bool last = codes[code].level == threshold_full_scale || std::abs(codes[code].tap1) == tap_full_scale ||
                        std::abs(codes[code].tap2) == tap_full_scale || std::abs(codes[code].tap3) == tap_full_scale;
            bool flagged = (full_scale >> code) & 1;
            if (at_full_scale[code] > eighth + margin && !last) by_count += flagged;
            if (at_full_scale[code] > eighth + margin && !flagged) ++wrong;
            if (at_full_scale[code] < eighth - margin && !last && flagged) ++wrong;
            if (last && !flagged) ++wrong;
            std::printf(" %ld%s", at_full_scale[code], flagged ? "*" : "");
        }
        std::printf("\n");
    }
    result.check(wrong == 0, "every flag (*) follows the count over the window (" + std::to_string(wrong) + " wrong)");
    result.check(by_count > 0, std::to_string(by_count) + " codes flagged by the count with their last sample below full scale");
    finish(result);
}

void signal_mid_sweep(const Bench& bench)
{
    Case result{"signal_mid_sweep"};

    // Code 2 gets the largest level by far, so a sweep that misses it keeps another code.
    constexpr int best = 2;
    Parameters parameters = bench.parameters;
    lift_main_cursor(parameters, bench.instant_ps, best, 0.5);

    auto clean = start(parameters, bench.instant_ps);
    clean->run_until([&] { return stopped(*clean); }, training_limit);
    int clean_kept = clean->read(reg::kept_code) & 0xf;
    unsigned clean_status = clean->read(reg::status);
    result.check(clean->state() == track && clean_kept == best,
                 "clean start keeps code " + std::to_string(clean_kept) + " (lifted code " + std::to_string(best) + ")");
    result.check(!(clean_status & status::sweep_restarted), "clean start leaves sweep_restarted clear");

    auto late = start(parameters, bench.instant_ps);
    late->link.amplitude = 0;
    bool reached = late->run_until([&] { return late->state() == sweep_settle && late->settings().eq_code == 5; },
                                   training_limit) >= 0;
    result.check(reached, "idle line reaches the check of code 5");
    late->link.amplitude = 1;
    late->run_until([&] { return stopped(*late); }, training_limit);
    int late_kept = late->read(reg::kept_code) & 0xf;
    unsigned late_status = late->read(reg::status);
    result.check(late->state() == track, std::string("reaches TRACK (state ") + state_name(late->state()) + ")");
    result.check(late_status & status::sweep_restarted, "sweep_restarted set");
    result.check(late_kept == clean_kept, "kept code " + std::to_string(late_kept) + " equals the clean start's " +
                                              std::to_string(clean_kept));
    finish(result);
}

void shut_eye(const Bench& bench)
{
    Case result{"shut_eye"};

    // A start at a fraction of the nominal EMF through the project channel, watched throughout
    auto run_at = [&](double amplitude, Watch& seen) {
        auto receiver = start(bench.parameters, bench.instant_ps);
        receiver->link.amplitude = amplitude;
        watch(*receiver, seen);
        receiver->run(80000);
        receiver->on_word_clock = nullptr;
        return receiver;
    };

    Watch small_seen;
    auto small = run_at(0.1, small_seen);
    result.check(small->read(reg::status) & status::shut_eye, "amplitude 0.1: shut_eye set");
    result.check(small_seen.trained == 0 && small_seen.in_track == 0,
                 "amplitude 0.1: never in TRACK (" + std::to_string(small_seen.in_track) + " word clocks)");

    // A fifth leaves the eye open by about 20 mV at the trained settings, so it must train.
    Watch fifth_seen;
    auto fifth = run_at(0.2, fifth_seen);
    result.check(fifth->state() == track && !(fifth_seen.status & status::shut_eye),
                 "amplitude 0.2: trains without shut_eye (state " + std::string(state_name(fifth->state())) + ")");
    result.check(measure_eye(bench.parameters, fifth->settings(), bench.instant_ps, 0.2).opening() > 0,
                 "amplitude 0.2: eye open at the trained settings");

    auto nominal = start(bench.parameters, bench.instant_ps);
    Watch seen;
    watch(*nominal, seen);
    nominal->run_until([&] { return stopped(*nominal); }, training_limit);
    nominal->run(8192);
    nominal->on_word_clock = nullptr;
    result.check(nominal->state() == track, "nominal swing: stays in TRACK");
    result.check(!(seen.status & status::shut_eye), "nominal swing: shut_eye never set");

    // The swing falls to a tenth in TRACK, so the eye shuts under a trained lane.
    nominal->link.amplitude = 0.1;
    long left = nominal->run_until([&] { return nominal->state() != track; }, 1024);
    nominal->run(4);
    result.check(left >= 0 && nominal->state() == retry_wait_state && (nominal->status() & status::shut_eye),
                 "swing dropped in TRACK: leaves for RETRY_WAIT with shut_eye after " + std::to_string(left) +
                     " word clocks");
    finish(result);
}

void equal_levels(const Bench& bench)
{
    Case result{"equal_levels"};

    // Every code carries the pulses of one code, so the records' levels tie within the LMS dither.
    auto receiver = start(alone(bench.parameters, 12), bench.instant_ps);
    receiver->run_until([&] { return stopped(*receiver); }, training_limit);
    result.check(receiver->state() == track, std::string("reaches TRACK (state ") + state_name(receiver->state()) + ")");
    auto codes = records(*receiver);
    int top = -1, lowest = -1, tied = 0;
    for (int code = 0; code < code_count; ++code)
        if (codes[code].eligible && codes[code].level > top) top = codes[code].level;
    for (int code = 0; code < code_count; ++code)
        if (codes[code].eligible && codes[code].level == top) {
            if (lowest < 0) lowest = code;
            ++tied;
        }
    int kept = receiver->read(reg::kept_code) & 0xf;
    result.check(tied >= 2, std::to_string(tied) + " eligible codes share the largest level " + std::to_string(top));
    result.check(kept == lowest, "kept code " + std::to_string(kept) + " is the lowest of them (" + std::to_string(lowest) + ")");
    finish(result);
}

void swing_range(const Bench& bench)
{
    Case result{"swing_range"};

    // Code 0 is the one code of a sweep that starts without carried values. Started far above its
    // main cursor, it can settle with negative taps, a shut eye and the largest level, and is kept.
    const double nominal_mv = 1e3 * bench.parameters.pulse_emf_vppd;
    std::string failed;
    for (int swing_mv = 200; swing_mv <= 800; swing_mv += 20) {
        auto receiver = start(bench.parameters, bench.instant_ps);
        receiver->link.amplitude = swing_mv / nominal_mv;
        unsigned seen = 0;
        int first_kept = -1;
        receiver->on_word_clock = [&](Receiver& r) {
            seen |= r.status();
            if (first_kept < 0 && r.state() == readapt) first_kept = r.settings().eq_code;
        };
        receiver->run_until([&] { return stopped(*receiver); }, training_limit);
        receiver->on_word_clock = nullptr;
        bool trained = receiver->state() == track && !(seen & (status::shut_eye | status::none_eligible));
        if (trained) {
            receiver->run(256);
            unsigned errors_before = receiver->read(reg::error_count);
            receiver->run(1024);
            trained = (receiver->read(reg::status) & status::prbs_lock) && receiver->read(reg::error_count) == errors_before &&
                      receiver->state() == track;
        }
        if (!trained)
            failed += " " + std::to_string(swing_mv) + " (first kept code " + std::to_string(first_kept) + ")";
    }
    result.check(failed.empty(), "trains at the first sweep and locks without errors from 200 to 800 mVppd in 20 mV steps" +
                                     (failed.empty() ? std::string() : " (fails at" + failed + ")"));
    finish(result);
}

}  // namespace

int main(int argc, char** argv)
{
    std::string path = argc > 1 ? argv[1] : "model/params/tt.txt";
    Bench bench;
    try {
        bench.parameters = read_parameters(path);

        // Every case samples at the centre of the eye of a first training, as the model does.
        double peak_ps = pulse_peak_ps(bench.parameters.pulse[even][0]);
        auto first = start(bench.parameters, peak_ps);
        first->run_until([&] { return stopped(*first); }, training_limit);
        if (first->state() != track) throw std::runtime_error("the first training at the pulse peak did not reach TRACK");
        first->run(256);
        Centre centre = find_centre(bench.parameters, first->settings(), peak_ps);
        if (!centre.open) throw std::runtime_error("the eye of the first training is shut");
        bench.instant_ps = centre.instant_ps;
        std::printf("instant %.1f ps\n", bench.instant_ps);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }

    try {
        training(bench);
        calibration_fails(bench);
        calibration_timeout(bench);
        register_access(bench);
        no_signal_then_signal(bench);
        level_full_scale(bench);
        calibration_with_data(bench);
        tap_one_bound(bench);
        wait_after_cal(bench);
        majority_255(bench);
        full_scale_in_tracking(bench);
        full_scale_count(bench);
        signal_mid_sweep(bench);
        shut_eye(bench);
        equal_levels(bench);
        swing_range(bench);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }

    std::printf("failures = %d\ncases = %d\n", total_failures, total_cases);
    return 0;
}
