#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "channel.hpp"
#include "measure.hpp"

using namespace paceq;

namespace {

int failures = 0;
int checks = 0;

void check(bool condition, const std::string& name)
{
    ++checks;
    if (!condition) {
        ++failures;
        std::printf("FAIL %s\n", name.c_str());
    }
}

void near(double value, double expected, double tolerance, const std::string& name)
{
    bool good = std::abs(value - expected) <= tolerance;
    if (!good) std::printf("     %s: %.6g, expected %.6g within %.3g\n", name.c_str(), value, expected, tolerance);
    check(good, name);
}

bool fails_to_parse(const std::string& text)
{
    try {
        parse_parameters(text);
    } catch (const ParameterError&) {
        return true;
    }
    return false;
}

// SYNTHETIC PARAMETER FILE
// Pulses on a 5 ps grid from 0 ps. The even and odd pulses are given as functions of time.
struct Synthetic {
    std::function<double(double)> even_pulse = [](double) { return 0.0; };
    std::function<double(double)> odd_pulse = [](double) { return 0.0; };
    double tap_step_volts = -0.0025;  // per tap code
    double tap_settle = 1.0;
    double aperture_ps = 0;
    double clock_path_odd_ps = 450;
    int points = 6000;  // 30 ns
    int frontend_codes = code_count;
    std::string drop;    // a record left out
    std::string append;  // extra text

    std::string text() const
    {
        std::ostringstream out;
        auto record = [&](const std::string& key, const std::string& body) {
            if (key != drop) out << key << " " << body << "\n";
        };
        record("corner", "tt");
        record("unit_interval_ps", "625");
        record("step_ps", "5");
        record("pulse_start_ps", "0");
        record("frontend_start_ps", "0");
        for (int summer = 0; summer < 2; ++summer) {
            std::ostringstream values;
            values.precision(10);
            for (int n = 0; n < points; ++n) values << " " << (summer == even ? even_pulse : odd_pulse)(5.0 * n);
            const std::string body = values.str().substr(1);
            for (const char* kind : {"pulse", "frontend"})
                for (int code = 0; code < (kind == std::string("frontend") ? frontend_codes : code_count); ++code)
                    record(std::string(kind) + " " + (summer == even ? "even " : "odd ") + std::to_string(code), body);
            for (int tap = 1; tap <= tap_count; ++tap) {
                std::ostringstream values;
                values.precision(10);
                for (int code = -tap_full_scale; code <= tap_full_scale; ++code) values << " " << tap_step_volts * code;
                record(std::string("tap ") + (summer == even ? "even " : "odd ") + std::to_string(tap), values.str().substr(1));
            }
        }
        for (const char* slicer : {"data_even", "data_odd", "error_even", "error_odd"}) {
            std::ostringstream values;
            for (int code = -threshold_full_scale; code <= threshold_full_scale; ++code) values << " " << 0.004 * code;
            record(std::string("threshold ") + slicer, values.str().substr(1));
            record(std::string("offset ") + slicer, "0");
        }
        record("aperture_ps", std::to_string(aperture_ps));
        record("tap_settle 1", std::to_string(tap_settle));
        record("tap_settle 2", "1");
        record("tap_settle 3", "1");
        record("clock_path_even_ps", "450");
        record("clock_path_odd_ps", std::to_string(clock_path_odd_ps));
        record("pad_delay_ps", "1000");
        record("deserialiser_ps", "6250");
        record("summer_common_mode", "1.4");
        record("pulse_emf_vppd", "0.8");
        for (const char* slicer : {"error_even", "error_odd"})
            for (int code : {0, 20, 40, 60}) record(std::string("error_switching ") + slicer, std::to_string(code) + " " + std::to_string(0.004 * code));
        out << append;
        return out.str();
    }
};

// Triangle of the given peak, rising over rise_ps to peak_ps and falling over fall_ps
std::function<double(double)> triangle(double peak_volts, double peak_ps, double rise_ps, double fall_ps)
{
    return [=](double t) {
        if (t <= peak_ps - rise_ps || t >= peak_ps + fall_ps) return 0.0;
        return t < peak_ps ? peak_volts * (t - peak_ps + rise_ps) / rise_ps : peak_volts * (peak_ps + fall_ps - t) / fall_ps;
    };
}

// TESTS
void test_parameter_file()
{
    Synthetic synthetic;
    Parameters parameters = parse_parameters(synthetic.text());
    near(parameters.unit_interval_ps, 625, 0, "parameters: unit interval");
    near(parameters.tap_step(odd, 2, -31), 0.0775, 1e-12, "parameters: tap table indexed from code -31");
    near(parameters.threshold(error_even, 127), 0.508, 1e-12, "parameters: threshold table indexed from code -127");

    for (const char* dropped : {"pulse odd 15", "frontend even 3", "frontend odd 0", "tap odd 3", "threshold error_odd", "offset data_odd",
                                "tap_settle 2", "deserialiser_ps", "pad_delay_ps", "corner"}) {
        Synthetic missing;
        missing.drop = dropped;
        check(fails_to_parse(missing.text()), std::string("parameters: missing ") + dropped + " fails");
    }
    Synthetic code_zero;
    code_zero.frontend_codes = 1;
    Parameters front_at_zero = parse_parameters(code_zero.text());
    check(!front_at_zero.has_frontend_codes(), "parameters: the front end at code 0 alone is read as such");
    bool refused = false;
    try {
        apply_channel(front_at_zero, loss_impulse(0, 0, 1, 5), 0.0);
    } catch (const ParameterError&) {
        refused = true;
    }
    check(refused, "parameters: no channel is applied to the front end at code 0 alone");
    check(parse_parameters(Synthetic().text()).has_frontend_codes(), "parameters: the front end at every code is read as such");

    // LINK RECORDS
    for (const char* dropped : {"pulse_emf_vppd", "error_switching error_odd"}) {
        Synthetic missing;
        missing.drop = dropped;
        check(fails_to_parse(missing.text()), std::string("parameters: missing ") + dropped + " fails");
        check(!fails_to_parse(missing.text()) || [&] {
            parse_parameters(missing.text(), Reading::responses);
            return true;
        }(), std::string("parameters: the AMI library's reading does without ") + dropped);
    }
    Synthetic one_positive;
    one_positive.drop = "error_switching error_even";
    one_positive.append = "error_switching error_even 0 0\nerror_switching error_even 30 0.12\n";
    check(fails_to_parse(one_positive.text()), "parameters: error_switching at one positive code fails");
    check(fails_to_parse(Synthetic().text() + "error_switching data_even 0 0\n"), "parameters: error_switching of a data slicer fails");
    check(fails_to_parse(Synthetic().text() + "error_switching error_even 20 0.09\n"), "parameters: repeated error_switching fails");
    Synthetic nan_emf;
    nan_emf.drop = "pulse_emf_vppd";
    nan_emf.append = "pulse_emf_vppd nan\n";
    check(fails_to_parse(nan_emf.text()), "parameters: pulse_emf_vppd of nan fails");
    check(fails_to_parse(Synthetic().text() + "error_switching error_odd 30 inf\n"), "parameters: an infinite level fails");
    Synthetic negative_emf;
    negative_emf.drop = "pulse_emf_vppd";
    negative_emf.append = "pulse_emf_vppd 0\n";
    check(fails_to_parse(negative_emf.text()), "parameters: pulse_emf_vppd of 0 fails");

    // Measured 1, 85 and 165 mV at codes 0, 20 and 40 against a table of 4 mV a code
    Synthetic measured;
    measured.drop = "error_switching error_even";
    measured.append = "error_switching error_even 0 0.001\nerror_switching error_even 20 0.085\nerror_switching error_even 40 0.165\n";
    Parameters switching = parse_parameters(measured.text());
    near(switching.switching_level(error_even, 20), 0.085, 1e-12, "switching: at a measured code");
    near(switching.switching_level(error_even, 10), 0.043, 1e-12, "switching: linear between measured codes");
    near(switching.switching_level(error_even, 50), 0.205, 1e-12, "switching: the table's change above the highest code");
    near(switching.switching_level(error_even, -5), -0.019, 1e-12, "switching: the table's change below the lowest code");
    near(switching.switching_level(error_odd, 50), 0.2, 1e-12, "switching: the other error slicer keeps its own");
    Parameters data_offset = switching;
    data_offset.offset[data_odd] = 0.003;
    near(data_offset.switching_level(data_odd, 5), 0.017, 1e-12, "switching: a data slicer is its table less its offset");
    Synthetic error_pulse;
    error_pulse.even_pulse = triangle(0.09, 1000, 300, 300);
    error_pulse.odd_pulse = error_pulse.even_pulse;
    error_pulse.drop = "error_switching error_even";
    error_pulse.append = "error_switching error_even 0 0\nerror_switching error_even 20 0.095\nerror_switching error_even 40 0.105\n";
    Parameters error_levels = parse_parameters(error_pulse.text());
    Link slicing(error_levels, 1000);
    Settings at_level;
    at_level.thresholds = {0, 0, 20, 20};  // the table's 80 mV, but 95 mV measured at the even error slicer
    // The ones sit at 90 mV, between the two.
    bool errors_right = true;
    for (int k = 0; k < 200; ++k) {
        Sample sample = slicing.next(at_level);
        bool expected = sample.sent && sample.summer == odd;
        errors_right = errors_right && sample.error == expected;
    }
    check(errors_right, "switching: the link's error slicer switches at the measured level");

    // RECORD LENGTH
    Synthetic two_points;
    two_points.append = "";
    two_points.drop = "pulse even 7";
    check(fails_to_parse(two_points.text() + "pulse even 7 0.1 0.2\n"), "parameters: a pulse record of two points fails");
    check(!fails_to_parse(two_points.text() + "pulse even 7 0.1 0.2\n") || [&] {
        parse_parameters(two_points.text() + "pulse even 7 0.1 0.2\n", Reading::responses);
        return true;
    }(), "parameters: the AMI library's reading leaves the pulse records to the channel");
    Synthetic short_record;
    short_record.even_pulse = triangle(0.1, 1000, 300, 300);
    short_record.points = static_cast<int>((1000 + 4.9 * 625) / 5);  // 4.9 UI past the peak
    check(fails_to_parse(short_record.text()), "parameters: a record short of 5 UI past its peak fails");
    short_record.points = static_cast<int>((1000 + 5 * 625) / 5) + 1;
    check(!fails_to_parse(short_record.text()), "parameters: a record of 5 UI past its peak is read");
    Synthetic stepped;
    auto rise = triangle(0.1, 1000, 300, 300);
    stepped.odd_pulse = [rise](double t) { return t < 1000 ? rise(t) : 0.1; };
    check(fails_to_parse(stepped.text()), "parameters: a step response given as a pulse record fails");
    bool named = false;
    try {
        Waveform record;
        record.step_ps = 5;
        record.volts = {0.0, 0.1, 0.05};
        check_cover(record, 625, "pulse odd 3");
    } catch (const ParameterError& error) {
        named = std::string(error.what()).find("pulse odd 3") != std::string::npos;
    }
    check(named, "parameters: a short record is named");

    Synthetic garbled;
    garbled.append = "pad_delay_ps 12x\n";
    check(fails_to_parse(garbled.text()), "parameters: repeated or garbled value fails");
    check(fails_to_parse(Synthetic().text() + "tap even 1 0.1 0.2\n"), "parameters: short tap table fails");
    check(fails_to_parse(Synthetic().text() + "threshold data_even 1 2 3\n"), "parameters: short threshold table fails");
    check(fails_to_parse(Synthetic().text() + "clock_path_middle_ps 3\n"), "parameters: unknown record fails");
    check(fails_to_parse(Synthetic().text() + "pulse even 16 0.1 0.2\n"), "parameters: code out of range fails");
    check(fails_to_parse(""), "parameters: empty file fails");
    bool missing_file = false;
    try {
        read_parameters("/nonexistent/params.txt");
    } catch (const ParameterError&) {
        missing_file = true;
    }
    check(missing_file, "parameters: missing file fails");
}

void test_minimum_phase()
{
    // A single pole has the minimum-phase impulse exp(-t/T)/T.
    const double pole_hz = 1e9;
    const double time_constant_ps = 1e12 / (2 * M_PI * pole_hz);
    auto impulse = minimum_phase_impulse(
        [&](double f) { return -0.5 * std::log(1 + (f / pole_hz) * (f / pole_hz)); }, 1.0, 1 << 15);
    for (double t : {50.0, 159.0, 400.0}) {
        double expected = std::exp(-t / time_constant_ps) / time_constant_ps;
        near(impulse[static_cast<int>(t)], expected, 0.02 * expected, "minimum phase: one pole at " + std::to_string(int(t)) + " ps");
    }

    auto flat = loss_impulse(0, 0, 1, 5);
    near(flat[0] * 5, 1, 1e-9, "minimum phase: lossless channel is a unit impulse");
    near(flat[3] * 5, 0, 1e-9, "minimum phase: lossless channel has no tail");

    // Skin loss alone is exp(-c sqrt(s)) with c = a / sqrt(pi), whose impulse is
    // c / (2 sqrt(pi)) t^-1.5 exp(-c^2 / 4t), peaking at c^2 / 6 (31.6 ps here). The sampled
    // spectrum is mirrored at Nyquist, which bends the phase near 100 ps by 4%, hence 5%.
    const double a = 2.442260e-05;
    const double c = a / std::sqrt(M_PI);
    auto skin = loss_impulse(a, 0, 1, 1);
    for (double t : {31.0, 100.0, 1000.0}) {
        double seconds = t * 1e-12;
        double expected = c / (2 * std::sqrt(M_PI)) * std::pow(seconds, -1.5) * std::exp(-c * c / (4 * seconds)) * 1e-12;
        near(skin[static_cast<int>(t)], expected, 0.05 * expected, "minimum phase: skin loss at " + std::to_string(int(t)) + " ps");
    }

    auto lossy = loss_impulse(a, 1.151293e-09, 1, 5);
    double area = 0;
    for (double value : lossy) area += value * 5;
    near(area, 1, 0.01, "minimum phase: channel passes DC");
}

void test_convolution()
{
    Waveform response;
    response.step_ps = 5;
    response.start_ps = -100;
    response.volts = {0, 1, 2, 3, 2, 1, 0};
    std::vector<double> delta(4, 0.0);
    delta[0] = 1.0 / 5;
    Waveform same = convolve(delta, 250, response);
    near(same.start_ps, 150, 0, "convolution: delay adds to the start");
    near(same.at(150 + 15), 3, 1e-12, "convolution: unit impulse keeps the shape");

    std::string path = "/tmp/paceq_model_test_step.txt";
    {
        std::ofstream file(path);
        file << "# time_ps output\n0 0\n99 0\n100 1\n600 1\n";
    }
    double start = 0;
    auto stepped = step_file_impulse(path, 5, start);
    Waveform shifted = convolve(stepped, start, response);
    near(shifted.at(-100 + 100 + 15), 3, 0.25, "step file: unit step at 100 ps delays the pulse by 100 ps");
    {
        std::ofstream file(path);
        file << "0 0\n100 one\n";
    }
    bool garbled = false;
    try {
        step_file_impulse(path, 5, start);
    } catch (const ParameterError&) {
        garbled = true;
    }
    check(garbled, "step file: garbled line fails");

    // A pulse given as a step returns to zero.
    {
        std::ofstream file(path);
        file << "0 0\n100 1\n600 1\n700 0.02\n5000 0.01\n";
    }
    bool pulse_refused = false;
    try {
        step_file_impulse(path, 5, start);
    } catch (const ParameterError& error) {
        pulse_refused = std::string(error.what()).find("pulse, not a step") != std::string::npos;
    }
    check(pulse_refused, "step file: a pulse response fails");
}

void test_link_equation()
{
    // s(k) = h0 a(k) + h40 a(k-40) + T(tap1) [F d(k-1) + (1-F) d(k-3)], here with exactly known
    // decisions. The 40th postcursor lies 25 ns late, in the tail of a 30 ns record.
    Synthetic synthetic;
    auto main_cursor = triangle(0.1, 1000, 300, 300);
    auto late_cursor = triangle(0.004, 1000 + 40 * 625, 300, 300);
    synthetic.even_pulse = [=](double t) { return main_cursor(t) + late_cursor(t); };
    synthetic.odd_pulse = synthetic.even_pulse;
    synthetic.tap_settle = 0.8;
    Parameters parameters = parse_parameters(synthetic.text());
    Link link(parameters, 1000);
    Settings settings;
    settings.taps = {6, 0, 0};
    const double step = -0.0025 * 6;

    std::vector<int> decided, sent;
    double worst = 0;
    for (int k = 0; k < 300; ++k) {
        Sample sample = link.next(settings);
        sent.push_back(sample.sent ? 1 : -1);
        auto d = [&](int back) { return k - back >= 0 ? decided[k - back] : -1; };
        auto a = [&](int back) { return k - back >= 0 ? sent[k - back] : 0; };
        double expected = 0.1 * a(0) + 0.004 * a(40) + step * (0.8 * d(1) + 0.2 * d(3));
        worst = std::max(worst, std::abs(sample.volts - expected));
        decided.push_back(sample.data ? 1 : -1);
    }
    near(worst, 0, 1e-12, "link: sample follows the summer equation with tap settling");
}

void test_eye()
{
    // Single cursor of 100 mV even and 80 mV odd
    Synthetic single;
    single.even_pulse = triangle(0.1, 1000, 300, 300);
    single.odd_pulse = triangle(0.08, 1000, 300, 300);
    Parameters parameters = parse_parameters(single.text());
    Settings settings;
    Eye eye = measure_eye(parameters, settings, 1000);
    near(eye.height[even], 0.2, 1e-9, "eye: single cursor, even summer");
    near(eye.height[odd], 0.16, 1e-9, "eye: single cursor, odd summer");
    near(eye.opening(), 0.08, 1e-9, "eye: opening is the worst summer (odd)");

    Synthetic swapped = single;
    swapped.even_pulse = single.odd_pulse;
    swapped.odd_pulse = single.even_pulse;
    Eye other = measure_eye(parse_parameters(swapped.text()), settings, 1000);
    near(other.height[even], 0.16, 1e-9, "eye: swapped summers, even");
    near(other.height[odd], 0.2, 1e-9, "eye: swapped summers, odd");
    near(other.opening(), 0.08, 1e-9, "eye: opening is the worst summer (even)");

    // A 30 mV first postcursor closes the eye by 60 mV, and tap 1 at 12 steps of 2.5 mV restores it.
    Synthetic postcursor;
    auto main_cursor = triangle(0.1, 1000, 300, 300);
    auto first_post = triangle(0.03, 1625, 300, 300);
    postcursor.even_pulse = [=](double t) { return main_cursor(t) + first_post(t); };
    postcursor.odd_pulse = postcursor.even_pulse;
    Parameters with_post = parse_parameters(postcursor.text());
    near(measure_eye(with_post, settings, 1000).height[even], 0.14, 1e-9, "eye: postcursor without DFE");
    Settings cancelled;
    cancelled.taps = {12, 0, 0};
    near(measure_eye(with_post, cancelled, 1000).height[even], 0.2, 1e-9, "eye: postcursor cancelled by tap 1");
    Settings wrong_sign;
    wrong_sign.taps = {-12, 0, 0};
    near(measure_eye(with_post, wrong_sign, 1000).height[even], 0.08, 1e-9, "eye: tap 1 of the wrong sign doubles the ISI");

    // Tap 1 of the wrong sign at full scale (77.5 mV) outweighs a 50 mV cursor. Fed its own
    // decisions the slicer sticks at one rail and the samples sit 100 mV apart; with the sent bits
    // fed back the eye is 2 x (50 - 77.5) mV, shut.
    Synthetic small;
    small.even_pulse = triangle(0.05, 1000, 300, 300);
    small.odd_pulse = small.even_pulse;
    Parameters small_cursor = parse_parameters(small.text());
    Settings outweighing;
    outweighing.taps = {-31, 0, 0};
    near(measure_eye(small_cursor, outweighing, 1000).height[even], -0.055, 1e-9,
         "eye: a tap that outweighs the cursor shuts the eye");
    Link stuck(small_cursor, 1000);
    double lowest_one = 1, highest_zero = -1;
    for (int k = 0; k < 400; ++k) {
        Sample sample = stuck.next(outweighing);
        if (k < 64 || sample.summer != even) continue;
        (sample.sent ? lowest_one : highest_zero) =
            sample.sent ? std::min(lowest_one, sample.volts) : std::max(highest_zero, sample.volts);
    }
    near(lowest_one - highest_zero, 0.1, 1e-9, "eye: the same tap fed its own decisions sticks at a rail");

    // An instant before the pulse record starts sees no cursor, yet every bit is still labelled:
    // one PRBS7 period at each summer holds 64 ones.
    int ones = 0;
    for (const Sample& sample : prbs_samples(small_cursor, Settings(), -5)) ones += sample.sent;
    near(ones, 128, 0, "eye: bits labelled at an instant before the pulse record");
}

void test_centre()
{
    // The eye is open where the pulse is positive, 900 to 1400 ps, so its centre is 1150 ps and not the peak.
    Synthetic late;
    late.even_pulse = triangle(0.1, 1000, 100, 400);
    late.odd_pulse = late.even_pulse;
    Centre centre = find_centre(parse_parameters(late.text()), Settings(), 1000);
    near(centre.left_ps, 900, 1, "centre: left edge");
    near(centre.right_ps, 1400, 1, "centre: right edge");
    near(centre.instant_ps, 1150, 1, "centre: falling tail longer than the rise");

    Synthetic early;
    early.even_pulse = triangle(0.1, 1000, 400, 100);
    early.odd_pulse = early.even_pulse;
    near(find_centre(parse_parameters(early.text()), Settings(), 1000).instant_ps, 850, 1, "centre: rising edge longer than the fall");

    // The worst summer sets the edges: the odd pulse is narrower.
    Synthetic unequal;
    unequal.even_pulse = triangle(0.1, 1000, 300, 300);
    unequal.odd_pulse = triangle(0.1, 1000, 100, 200);
    Centre narrow = find_centre(parse_parameters(unequal.text()), Settings(), 1000);
    near(narrow.left_ps, 900, 1, "centre: worst summer sets the left edge");
    near(narrow.right_ps, 1200, 1, "centre: worst summer sets the right edge");

    near(pulse_peak_ps(parse_parameters(late.text()).pulse[even][0]), 1000, 0, "centre: pulse peak");
    check(centre.open, "centre: open eye found open");

    // A 30 mV pulse followed by two 40 mV cursors, with no DFE, is shut everywhere.
    Synthetic shut;
    auto small = triangle(0.03, 1000, 300, 300);
    auto first_post = triangle(0.04, 1625, 300, 300);
    auto second_post = triangle(0.04, 2250, 300, 300);
    shut.even_pulse = [=](double t) { return small(t) + first_post(t) + second_post(t); };
    shut.odd_pulse = shut.even_pulse;
    check(!find_centre(parse_parameters(shut.text()), Settings(), 1000).open, "centre: shut eye reported shut");
}

// Gaussian tail, independent of the model's own
double gaussian_tail(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

// Every pattern of the residual cursors, each as likely as the others
double pattern_rate(double main, const std::vector<double>& residual, double shift, double sigma)
{
    double sum = 0;
    size_t count = size_t(1) << residual.size();
    for (size_t pattern = 0; pattern < count; ++pattern) {
        double x = main - shift;
        for (size_t i = 0; i < residual.size(); ++i) x += (pattern >> i & 1) ? residual[i] : -residual[i];
        sum += sigma > 0 ? gaussian_tail(x / sigma) : (x < 0 ? 1.0 : x == 0 ? 0.5 : 0.0);
    }
    return sum / count;
}

// Shift at which pattern_rate meets the target
double pattern_margin(double main, const std::vector<double>& residual, double sigma, double target)
{
    double low = -1, high = 1;
    for (int i = 0; i < 100; ++i) {
        double middle = 0.5 * (low + high);
        (pattern_rate(main, residual, middle, sigma) <= target ? low : high) = middle;
    }
    return low;
}

// A main cursor of 100 mV, a 10 mV precursor, postcursors of 30 and -20 mV, and 5 mV 40 UI late.
// The triangles are 600 ps wide, so each instant sees one of them a UI, all scaled alike off the peak.
Synthetic known_pulse(double main_volts = 0.1)
{
    Synthetic known;
    std::vector<std::function<double(double)>> parts{
        triangle(main_volts, 1000, 300, 300), triangle(0.01, 375, 300, 300), triangle(0.03, 1625, 300, 300),
        triangle(-0.02, 2250, 300, 300), triangle(0.005, 1000 + 40 * 625, 300, 300)};
    known.even_pulse = [parts](double t) {
        double sum = 0;
        for (const auto& part : parts) sum += part(t);
        return sum;
    };
    known.odd_pulse = known.even_pulse;
    return known;
}

void test_statistical_eye()
{
    near(log10_error_rate(7.0345, 1), -12, 0.01, "rate: 7.03 sigma is 1e-12");
    near(log10_error_rate(0, 1), std::log10(0.5), 1e-12, "rate: no margin is one half");
    near(log10_error_rate(40, 1), -349.4, 0.5, "rate: asymptotic tail at 40 sigma");

    Parameters parameters = parse_parameters(known_pulse().text());
    const std::vector<double> residual{0.01, 0.03, -0.02, 0.005};
    Settings settings;
    auto refuses = [&](double noise, double jitter) {
        try {
            StatisticalEye(parameters, settings, 1000, noise, jitter);
        } catch (const std::invalid_argument&) {
            return true;
        }
        return false;
    };
    for (double bad : {std::nan(""), HUGE_VAL, -0.001}) {
        check(refuses(bad, 0), "statistical eye: a noise of " + std::to_string(bad) + " fails");
        check(refuses(0.001, bad), "statistical eye: a jitter of " + std::to_string(bad) + " fails");
    }

    // Without noise the 1e-12 eye is the worst of 16 patterns, 2 x (100 - 65) mV.
    StatisticalEye quiet(parameters, settings, 1000, 0, 0);
    near(quiet.opening(even), 0.07, 2e-4, "statistical eye: worst case without noise, even");
    near(quiet.opening(odd), 0.07, 2e-4, "statistical eye: worst case without noise, odd");

    // Tap 1 at code 12 (-30 mV) cancels the first postcursor, and of the wrong sign doubles it.
    // Settled to 0.8, a fifth of it lands two UI later.
    Settings cancelled = settings;
    cancelled.taps = {12, 0, 0};
    near(StatisticalEye(parameters, cancelled, 1000, 0, 0).opening(even), 0.13, 2e-4, "statistical eye: tap 1 cancels its cursor");
    Settings wrong_sign = settings;
    wrong_sign.taps = {-12, 0, 0};
    near(StatisticalEye(parameters, wrong_sign, 1000, 0, 0).opening(even), 0.01, 2e-4, "statistical eye: tap 1 of the wrong sign");
    Synthetic unsettled = known_pulse();
    unsettled.tap_settle = 0.8;
    near(StatisticalEye(parse_parameters(unsettled.text()), cancelled, 1000, 0, 0).opening(even), 2 * (0.1 - 0.047), 2e-4,
         "statistical eye: the unsettled fifth of tap 1 two UI later");

    // With noise, the whole distribution: rate and eye against every pattern, and a threshold of
    // 3 codes (12 mV) moves the zeros' and the ones' margins apart.
    const double sigma = 0.01;
    StatisticalEye noisy(parameters, settings, 1000, sigma, 0);
    double expected = std::log10(pattern_rate(0.1, residual, 0, sigma));
    near(noisy.log10_rate(even, 1000), expected, 0.01, "statistical eye: rate of one half with noise");
    near(noisy.log10_rate(1000), expected, 0.01, "statistical eye: rate of both halves with noise");
    Settings raised = settings;
    raised.thresholds = {3, 3, 0, 0};
    expected = std::log10(0.5 * (pattern_rate(0.1, residual, 0.012, sigma) + pattern_rate(0.1, residual, -0.012, sigma)));
    near(StatisticalEye(parameters, raised, 1000, sigma, 0).log10_rate(1000), expected, 0.01,
         "statistical eye: rate against a raised data slicer");
    double above = pattern_margin(0.1, residual, 0.005, 1e-12) - 0.012;
    near(StatisticalEye(parameters, raised, 1000, 0.005, 0).opening(even), 2 * above, 2e-4,
         "statistical eye: noisy eye is twice the lesser margin to the raised slicer");
    near(StatisticalEye(parameters, settings, 1000, 0.005, 0).opening(odd), 2 * pattern_margin(0.1, residual, 0.005, 1e-12), 2e-4,
         "statistical eye: noisy eye at a centred slicer");

    // Off the peak every cursor scales by 1 - |t| / 300 ps, so the bathtub's 1e-12 edges are where
    // the scaled patterns meet the target, here with 3 mV of noise.
    const double small_sigma = 0.003;
    double low = 0, high = 1;
    for (int i = 0; i < 60; ++i) {
        double middle = 0.5 * (low + high);
        (pattern_rate(middle * 0.1, {middle * 0.01, middle * 0.03, middle * -0.02, middle * 0.005}, 0, small_sigma) <= 1e-12
             ? high : low) = middle;
    }
    double width_ui = 2 * 300 * (1 - high) / 625;
    check(width_ui > 0.2 && width_ui < 0.9, "statistical eye: the bathtub's known width lies inside the pulse");
    StatisticalEye open(parameters, settings, 1000, small_sigma, 0);
    near(open.horizontal_margin(), width_ui, 0.004, "statistical eye: bathtub width with noise");
    near(StatisticalEye(parameters, settings, 1000, 2 * small_sigma, 0).horizontal_margin(),
         2 * 300 * (1 - [&] {
             double a = 0, b = 1;
             for (int i = 0; i < 60; ++i) {
                 double m = 0.5 * (a + b);
                 (pattern_rate(m * 0.1, {m * 0.01, m * 0.03, m * -0.02, m * 0.005}, 0, 2 * small_sigma) <= 1e-12 ? b : a) = m;
             }
             return b;
         }()) / 625,
         0.004, "statistical eye: bathtub width with twice the noise");
    std::vector<BathtubPoint> curve = noisy.bathtub();
    size_t centre = curve.size() / 2;
    near(curve[centre].offset_ui, 0, 1e-12, "bathtub: centred on the instant");
    near(curve[centre].log10_rate, noisy.log10_rate(1000), 1e-9, "bathtub: centre is the rate at the instant");
    near(curve[centre + 45].offset_ui, 90.0 / 625, 1e-9, "bathtub: 2 ps a point");
    near(curve[centre - 45].log10_rate, curve[centre + 45].log10_rate, 0.01, "bathtub: symmetric pulse, symmetric tub");
    check(curve[centre + 45].log10_rate > curve[centre].log10_rate, "bathtub: rate rises away from the centre");

    // Jitter of 5 ps rms averages the noisy rate over the instants, integrated here on a fine grid,
    // at the centre and 150 ps from it.
    for (double offset : {0.0, 150.0}) {
        double jittered = 0;
        for (double t = -40; t <= 40; t += 0.01) {
            double scale = 1 - std::abs(t + offset) / 300;
            jittered += 0.01 * std::exp(-0.5 * t * t / 25) / std::sqrt(2 * M_PI * 25) *
                        pattern_rate(scale * 0.1, {scale * 0.01, scale * 0.03, scale * -0.02, scale * 0.005}, 0, small_sigma);
        }
        StatisticalEye shaky(parameters, settings, 1000, small_sigma, 5);
        near(shaky.log10_rate(1000 + offset), std::log10(jittered), 0.05,
             "statistical eye: rate with jitter " + std::to_string(int(offset)) + " ps from the centre");
    }
    StatisticalEye shaky(parameters, settings, 1000, small_sigma, 5);
    check(shaky.horizontal_margin() < open.horizontal_margin() - 0.01, "statistical eye: jitter narrows the bathtub");

    // A missing cursor or a factor of 2 shows: without the 40th postcursor the eye is 10 mV wider.
    Synthetic short_tail = known_pulse();
    auto full = short_tail.even_pulse;
    short_tail.even_pulse = [full](double t) { return t > 20000 ? 0.0 : full(t); };
    near(StatisticalEye(parse_parameters(short_tail.text()), settings, 1000, 0, 0).opening(even), 0.08, 2e-4,
         "statistical eye: the 40th postcursor counts");
    near(StatisticalEye(parameters, settings, 1000, 0, 0, 2).opening(even), 0.14, 4e-4, "statistical eye: twice the amplitude");
}

void test_halves()
{
    // The odd half samples clock_path_odd - clock_path_even later: 100 ps off the peak every cursor
    // is two thirds of itself. The even half stays.
    Settings settings;
    Parameters same = parse_parameters(known_pulse().text());
    Synthetic skewed = known_pulse();
    skewed.clock_path_odd_ps = 550;
    Parameters late_odd = parse_parameters(skewed.text());
    near(StatisticalEye(late_odd, settings, 1000, 0, 0).opening(odd), 0.07 * 2 / 3, 2e-4, "halves: skew moves the odd eye");
    near(StatisticalEye(late_odd, settings, 1000, 0, 0).opening(even), 0.07, 2e-4, "halves: skew leaves the even eye");
    Eye prbs_same = measure_eye(same, settings, 1000);
    Eye prbs_late = measure_eye(late_odd, settings, 1000);
    near(prbs_late.height[odd], prbs_same.height[odd] * 2 / 3, 1e-9, "halves: skew moves the odd PRBS eye");
    near(prbs_late.height[even], prbs_same.height[even], 1e-12, "halves: skew leaves the even PRBS eye");

    // An odd main cursor of 80 mV moves the odd eye alone, and the same on the even records the even alone.
    Synthetic smaller_odd = known_pulse();
    smaller_odd.odd_pulse = known_pulse(0.08).odd_pulse;
    Parameters odd_changed = parse_parameters(smaller_odd.text());
    near(StatisticalEye(odd_changed, settings, 1000, 0, 0).opening(odd), 0.03, 2e-4, "halves: odd records move the odd eye");
    near(StatisticalEye(odd_changed, settings, 1000, 0, 0).opening(even), 0.07, 2e-4, "halves: odd records leave the even eye");
    Synthetic smaller_even = known_pulse();
    smaller_even.even_pulse = known_pulse(0.08).even_pulse;
    Parameters even_changed = parse_parameters(smaller_even.text());
    near(StatisticalEye(even_changed, settings, 1000, 0, 0).opening(even), 0.03, 2e-4, "halves: even records move the even eye");
    near(StatisticalEye(even_changed, settings, 1000, 0, 0).opening(odd), 0.07, 2e-4, "halves: even records leave the odd eye");
    near(measure_eye(odd_changed, settings, 1000).height[even], prbs_same.height[even], 1e-12,
         "halves: odd records leave the even PRBS eye");
    near(measure_eye(odd_changed, settings, 1000).height[odd], prbs_same.height[odd] - 0.04, 1e-9,
         "halves: odd records move the odd PRBS eye");
}

void test_latency()
{
    Synthetic synthetic;
    Parameters parameters = parse_parameters(synthetic.text());

    // 2 cycles of 8 UI are one word clock, so 3 cycles after a 6250 ps deserialiser, 2000 ps instant
    // and 1000 ps pad delay give (2000 - 1000 + 6250 + 15000) / 10000.
    near(latency_word_clocks(3, parameters, 2000), 2.225, 1e-12, "latency: known sum");
    Parameters slower = parameters;
    slower.deserialiser_ps += 1000;
    near(latency_word_clocks(3, slower, 2000) - latency_word_clocks(3, parameters, 2000), 0.1, 1e-12,
         "latency: 1000 ps more in the deserialiser adds 0.1 word clock");
    Parameters later_pad = parameters;
    later_pad.pad_delay_ps += 625;
    near(latency_word_clocks(3, parameters, 2000) - latency_word_clocks(3, later_pad, 2000), 0.0625, 1e-12,
         "latency: a later pad arrival shortens it");

    Prbs7 prbs;
    std::vector<unsigned> bytes;
    for (int n = 0; n < 40; ++n) {
        unsigned value = 0;
        for (int bit = 0; bit < 8; ++bit) value |= unsigned(prbs.next()) << bit;
        bytes.push_back(value);
    }
    auto word = [&](int first) { return bytes[first] | bytes[first + 1] << 8; };

    for (int order = 0; order < 2; ++order) {
        LatencyMeter meter;
        int delays[2] = {order ? 5 : 3, order ? 3 : 5};
        int placed = 0;
        for (int cycle = 0; cycle < 40; ++cycle) {
            meter.byte(cycle, bytes[cycle]);
            if (cycle == 10 + delays[0]) placed += meter.word(cycle, word(10));
            if (cycle == 20 + delays[1]) placed += meter.word(cycle, word(20));
        }
        check(placed == 2, "latency: both words placed");
        near(meter.worst_cycles().value_or(-1), 5, 0, std::string("latency: worst of two words, order ") + (order ? "5, 3" : "3, 5"));
    }

    LatencyMeter idle;
    for (int cycle = 0; cycle < 8; ++cycle) idle.byte(cycle, 0x55);
    check(!idle.word(9, 0x5555), "latency: a word that matches many places is not placed");
    check(!idle.worst_cycles(), "latency: nothing placed, no figure");
}

void test_project_channel(const std::string& path)
{
    // The loss formula with the project's coefficients against the pulse through the project's channel
    Parameters measured = read_parameters(path, Reading::responses);
    Parameters formula = measured;
    apply_channel(formula, loss_impulse(2.442260e-05, 1.151293e-09, 1, formula.step_ps), 0.0);
    double worst = 0;
    for (int summer = 0; summer < 2; ++summer) {
        for (int code = 0; code < code_count; ++code) {
            const auto& a = measured.pulse[summer][code].volts;
            const auto& b = formula.pulse[summer][code].volts;
            double peak_measured = *std::max_element(a.begin(), a.end());
            double peak_formula = *std::max_element(b.begin(), b.end());
            worst = std::max(worst, std::abs(peak_formula / peak_measured - 1));
        }
    }
    std::printf("project channel: largest main-cursor difference %.2f %%\n", 100 * worst);
    near(worst, 0, 0.05, "project channel: loss formula reproduces the main cursor within 5 %");
}

}  // namespace

int main(int argc, char** argv)
{
    test_parameter_file();
    test_minimum_phase();
    test_convolution();
    test_link_equation();
    test_eye();
    test_centre();
    test_statistical_eye();
    test_halves();
    test_latency();
    if (argc > 1) test_project_channel(argv[1]);
    std::printf("checks = %d\nfailures = %d\n", checks, failures);
    return failures ? 1 : 0;
}
