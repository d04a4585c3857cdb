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
            for (const char* kind : {"pulse", "frontend"}) {
                for (int code = 0; code < (kind == std::string("frontend") ? frontend_codes : code_count); ++code) {
                    std::ostringstream values;
                    values.precision(10);
                    for (int n = 0; n < 800; ++n) values << " " << (summer == even ? even_pulse : odd_pulse)(5.0 * n);
                    record(std::string(kind) + " " + (summer == even ? "even " : "odd ") + std::to_string(code),
                           values.str().substr(1));
                }
            }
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
        record("clock_path_odd_ps", "450");
        record("pad_delay_ps", "1000");
        record("deserialiser_ps", "6250");
        record("summer_common_mode", "1.4");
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
}

void test_link_equation()
{
    // s(k) = h0 a(k) + T(tap1) [F d(k-1) + (1-F) d(k-3)], here with exactly known decisions
    Synthetic synthetic;
    synthetic.even_pulse = triangle(0.1, 1000, 300, 300);
    synthetic.odd_pulse = triangle(0.1, 1000, 300, 300);
    synthetic.tap_settle = 0.8;
    Parameters parameters = parse_parameters(synthetic.text());
    Link link(parameters, 1000);
    Settings settings;
    settings.taps = {6, 0, 0};
    const double step = -0.0025 * 6;

    std::vector<int> decided;
    double worst = 0;
    for (int k = 0; k < 300; ++k) {
        Sample sample = link.next(settings);
        double a = sample.sent ? 1 : -1;
        auto d = [&](int back) { return k - back >= 0 ? decided[k - back] : -1; };
        double expected = 0.1 * a + step * (0.8 * d(1) + 0.2 * d(3));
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

void test_error_rate()
{
    near(log10_error_rate(7.0345, 1), -12, 0.01, "rate: 7.03 sigma is 1e-12");
    near(log10_error_rate(0, 1), std::log10(0.5), 1e-12, "rate: no margin is one half");
    near(log10_error_rate(40, 1), -349.4, 0.5, "rate: asymptotic tail at 40 sigma");
    check(log10_error_rate(0.02, 0.001) < log10_error_rate(0.01, 0.001), "rate: more margin, fewer errors");

    // A 100 mV symmetric triangle from 300 to 900 ps with the threshold at zero: the opening is the pulse itself.
    Synthetic single;
    single.even_pulse = triangle(0.1, 600, 300, 300);
    single.odd_pulse = single.even_pulse;
    Parameters parameters = parse_parameters(single.text());

    // Noise of 10 mV needs 70.3 mV, reached within 89 ps of the peak.
    Margin noisy = estimate_margin(parameters, Settings(), 600, 0.01, 0);
    near(noisy.horizontal_ui, 2 * 300 * (1 - 0.70345) / 625, 0.007, "rate: horizontal margin with noise alone");
    near(noisy.log10_rate, log10_error_rate(0.1, 0.01), 1e-9, "rate: estimate at the peak");

    // Jitter of 10 ps on a slope of 1/3 mV/ps is 3.33 mV, so 23.4 mV is needed, within 230 ps of the peak.
    // The bathtub is the same estimate at each instant: its centre is the estimate at the peak, and
    // on a symmetric pulse an instant 89 ps early and one 89 ps late read alike.
    std::vector<BathtubPoint> curve = bathtub(parameters, Settings(), 600, 0.01, 0);
    size_t centre = curve.size() / 2;
    near(curve[centre].offset_ui, 0, 1e-12, "bathtub: centred on the instant");
    near(curve[centre].log10_rate, noisy.log10_rate, 1e-12, "bathtub: centre is the estimate at the instant");
    near(curve[centre - 45].log10_rate, curve[centre + 45].log10_rate, 1e-9, "bathtub: symmetric pulse, symmetric tub");
    near(curve[centre + 45].offset_ui, 90.0 / 625, 1e-12, "bathtub: 2 ps a point");
    check(curve[centre + 45].log10_rate > curve[centre].log10_rate, "bathtub: rate rises away from the centre");

    Margin jittery = estimate_margin(parameters, Settings(), 600, 0, 10);
    near(jittery.horizontal_ui, 2 * 300 * (1 - 0.70345 / 3) / 625, 0.007, "rate: horizontal margin with jitter alone");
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
    Parameters measured = read_parameters(path);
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
    test_error_rate();
    test_latency();
    if (argc > 1) test_project_channel(argv[1]);
    std::printf("checks = %d\nfailures = %d\n", checks, failures);
    return failures ? 1 : 0;
}
