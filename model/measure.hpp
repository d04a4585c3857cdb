#pragma once

#include <array>
#include <deque>
#include <optional>
#include <vector>

#include "link.hpp"

namespace paceq {

// Noise-free eye at one instant over one PRBS7 period at each summer
struct Eye {
    std::array<double, 2> height{};  // lowest 1 less highest 0
    std::array<double, 2> above{};   // lowest 1 above the data slicer's switching point
    std::array<double, 2> below{};   // highest 0 below it
    double opening() const;          // worst margin to the data threshold over both summers
};

Eye measure_eye(const Parameters& parameters, const Settings& settings, double instant_ps);

// Noise-free samples of two PRBS7 periods after a warm-up, one period at each summer, with the
// taps fed the sent bits
std::vector<Sample> prbs_samples(const Parameters& parameters, const Settings& settings, double instant_ps);

struct Centre {
    double instant_ps;
    double left_ps;
    double right_ps;
    bool open;
};

// Centre of the horizontal opening at the data thresholds, worst summer, or the instant of
// the least closure when the eye is shut everywhere
Centre find_centre(const Parameters& parameters, const Settings& settings, double start_ps);

double pulse_peak_ps(const Waveform& pulse);

// ERROR RATE ESTIMATE
// Gaussian noise and jitter against the worst pattern of a PRBS7 period. Jitter acts
// through the local slope of the worst-pattern opening.
double log10_error_rate(double margin_volts, double sigma_volts);

struct Margin {
    double horizontal_ui;  // span of instants whose estimated rate is at or below the target
    double log10_rate;     // estimated rate at the instant
};

struct BathtubPoint {
    double offset_ui;    // instant from the sampling instant
    double log10_rate;   // estimated rate there
};

// Estimated rate at instants one UI either side of the sampling instant, 2 ps apart, from the
// worst-pattern opening with Gaussian noise and jitter
std::vector<BathtubPoint> bathtub(const Parameters& parameters, const Settings& settings, double instant_ps,
                                  double noise_volts, double jitter_ps);

Margin estimate_margin(const Parameters& parameters, const Settings& settings, double instant_ps, double noise_volts,
                       double jitter_ps, double target_log10 = -12);

// Bytes fed to the logic against the words it returns, in clk200 cycles
class LatencyMeter {
public:
    void byte(long cycle, unsigned value);
    bool word(long cycle, unsigned value);  // false when the word cannot be placed once in the recent bytes
    std::optional<long> worst_cycles() const { return worst_; }
    long words() const { return words_; }

private:
    std::deque<std::pair<long, unsigned>> bytes_;
    std::optional<long> worst_;
    long words_ = 0;
};

// Pad arrival of a word's first bit to the clk100 edge that presents the word, in word clocks
double latency_word_clocks(long cycles, const Parameters& parameters, double instant_ps);

}  // namespace paceq
