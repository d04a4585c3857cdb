#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace paceq {

// EYE
double Eye::opening() const
{
    return std::min({above[even], below[even], above[odd], below[odd]});
}

std::vector<Sample> prbs_samples(const Parameters& parameters, const Settings& settings, double instant_ps)
{
    constexpr int warm_up = 64;
    constexpr int period = 127;
    // The taps are fed the sent bits, as in an error-free DFE. Where every decision is right this is
    // the lane's own summer; where the decisions go wrong (a tap that outweighs the cursor holds
    // the slicer at one rail), the eye reads shut instead of measuring a stuck link.
    Link link(parameters, instant_ps);
    link.feedback_sent = true;
    std::vector<Sample> samples;
    for (int k = 0; k < warm_up + 2 * period; ++k) {
        Sample sample = link.next(settings);
        if (k >= warm_up) samples.push_back(sample);
    }
    return samples;
}

Eye measure_eye(const Parameters& parameters, const Settings& settings, double instant_ps)
{
    std::array<double, 2> lowest_one, highest_zero;
    lowest_one.fill(std::numeric_limits<double>::infinity());
    highest_zero.fill(-std::numeric_limits<double>::infinity());
    for (const Sample& sample : prbs_samples(parameters, settings, instant_ps)) {
        if (sample.sent)
            lowest_one[sample.summer] = std::min(lowest_one[sample.summer], sample.volts);
        else
            highest_zero[sample.summer] = std::max(highest_zero[sample.summer], sample.volts);
    }

    Eye eye;
    for (int summer = 0; summer < 2; ++summer) {
        int slicer = summer == even ? data_even : data_odd;
        double switching = parameters.threshold(slicer, settings.thresholds[slicer]) - parameters.offset[slicer];
        eye.height[summer] = lowest_one[summer] - highest_zero[summer];
        eye.above[summer] = lowest_one[summer] - switching;
        eye.below[summer] = switching - highest_zero[summer];
    }
    return eye;
}

// SAMPLING PHASE
Centre find_centre(const Parameters& parameters, const Settings& settings, double start_ps)
{
    const double ui = parameters.unit_interval_ps;
    const double scan_step = 5;
    auto opening = [&](double instant) { return measure_eye(parameters, settings, instant).opening(); };

    double best_instant = start_ps;
    double best = -std::numeric_limits<double>::infinity();
    for (double instant = start_ps - ui; instant <= start_ps + ui; instant += scan_step) {
        double value = opening(instant);
        if (value > best) {
            best = value;
            best_instant = instant;
        }
    }
    if (best <= 0) return {best_instant, best_instant, best_instant, false};

    auto edge = [&](double direction) {
        double inside = best_instant;
        double outside = best_instant + direction * scan_step;
        while (opening(outside) > 0) {
            inside = outside;
            outside += direction * scan_step;
            if (std::abs(outside - best_instant) > ui) throw std::runtime_error("the eye is open for more than one UI");
        }
        for (int i = 0; i < 12; ++i) {
            double middle = 0.5 * (inside + outside);
            (opening(middle) > 0 ? inside : outside) = middle;
        }
        return 0.5 * (inside + outside);
    };

    Centre centre;
    centre.open = true;
    centre.left_ps = edge(-1);
    centre.right_ps = edge(+1);
    centre.instant_ps = 0.5 * (centre.left_ps + centre.right_ps);
    return centre;
}

double pulse_peak_ps(const Waveform& pulse)
{
    if (pulse.volts.empty()) throw std::runtime_error("empty pulse");
    size_t peak = std::max_element(pulse.volts.begin(), pulse.volts.end()) - pulse.volts.begin();
    return pulse.start_ps + peak * pulse.step_ps;
}

// ERROR RATE ESTIMATE
double log10_error_rate(double margin_volts, double sigma_volts)
{
    if (sigma_volts <= 0) return margin_volts > 0 ? -std::numeric_limits<double>::infinity() : std::log10(0.5);
    double x = margin_volts / sigma_volts;
    if (x < 30) return std::log10(0.5 * std::erfc(x / std::sqrt(2.0)));

    // Asymptotic tail, where erfc underflows
    return (-0.5 * x * x) / std::log(10.0) - std::log10(x * std::sqrt(2 * M_PI));
}

std::vector<BathtubPoint> bathtub(const Parameters& parameters, const Settings& settings, double instant_ps,
                                  double noise_volts, double jitter_ps)
{
    const double step = 2;
    const double ui = parameters.unit_interval_ps;
    const int reach = static_cast<int>(ui / step);

    std::vector<double> opening(2 * reach + 1);
    for (int n = -reach; n <= reach; ++n) opening[n + reach] = measure_eye(parameters, settings, instant_ps + n * step).opening();

    // The opening's slope turns the jitter into volts at each instant.
    std::vector<BathtubPoint> curve(opening.size());
    for (int i = 0; i <= 2 * reach; ++i) {
        int low = std::max(i - 1, 0), high = std::min(i + 1, 2 * reach);
        double slope = (opening[high] - opening[low]) / ((high - low) * step);
        double sigma = std::hypot(noise_volts, jitter_ps * slope);
        curve[i] = {(i - reach) * step / ui, log10_error_rate(opening[i], sigma)};
    }
    return curve;
}

Margin estimate_margin(const Parameters& parameters, const Settings& settings, double instant_ps, double noise_volts,
                       double jitter_ps, double target_log10)
{
    std::vector<BathtubPoint> curve = bathtub(parameters, settings, instant_ps, noise_volts, jitter_ps);
    const int centre = static_cast<int>(curve.size() / 2);

    Margin margin;
    margin.log10_rate = curve[centre].log10_rate;
    margin.horizontal_ui = 0;
    if (margin.log10_rate <= target_log10) {
        int left = centre, right = centre;
        while (left > 0 && curve[left - 1].log10_rate <= target_log10) --left;
        while (right + 1 < static_cast<int>(curve.size()) && curve[right + 1].log10_rate <= target_log10) ++right;
        margin.horizontal_ui = curve[right].offset_ui - curve[left].offset_ui;
    }
    return margin;
}

// LATENCY
void LatencyMeter::byte(long cycle, unsigned value)
{
    bytes_.emplace_back(cycle, value & 0xff);
    while (bytes_.size() > 16) bytes_.pop_front();
}

bool LatencyMeter::word(long cycle, unsigned value)
{
    int matches = 0;
    long first_cycle = 0;
    for (size_t i = 0; i + 1 < bytes_.size(); ++i) {
        if (bytes_[i + 1].first != bytes_[i].first + 1) continue;
        if (bytes_[i].second == (value & 0xff) && bytes_[i + 1].second == ((value >> 8) & 0xff)) {
            ++matches;
            first_cycle = bytes_[i].first;
        }
    }
    if (matches != 1) return false;
    long cycles = cycle - first_cycle;
    if (cycles <= 0) throw std::logic_error("a word left the logic before its first byte arrived");
    worst_ = worst_ ? std::max(*worst_, cycles) : cycles;
    ++words_;
    return true;
}

// The byte fed at cycle n is held by the deserialiser at the clk200 edge deserialiser_ps after
// the even slicer sampled its bit 0, so each cycle of the logic adds 8 UI after that edge.
double latency_word_clocks(long cycles, const Parameters& parameters, double instant_ps)
{
    const double ui = parameters.unit_interval_ps;
    double pad_to_word_ps = instant_ps - parameters.pad_delay_ps + parameters.deserialiser_ps + cycles * 8 * ui;
    return pad_to_word_ps / (16 * ui);
}

}  // namespace paceq
