#pragma once

#include <array>
#include <deque>
#include <map>
#include <optional>
#include <vector>

#include "link.hpp"

namespace paceq {

// Noise-free eye over one PRBS7 period at each summer, each at its own instant
struct Eye {
    std::array<double, 2> height{};  // lowest 1 less highest 0
    std::array<double, 2> above{};   // lowest 1 above the data slicer's switching point
    std::array<double, 2> below{};   // highest 0 below it
    double opening() const;          // worst margin to the data threshold over both summers
};

Eye measure_eye(const Parameters& parameters, const Settings& settings, double instant_ps, double amplitude = 1);

// Noise-free samples of two PRBS7 periods after a warm-up, one period at each summer, with the
// taps fed the sent bits
std::vector<Sample> prbs_samples(const Parameters& parameters, const Settings& settings, double instant_ps,
                                 double amplitude = 1);

struct Centre {
    double instant_ps;
    double left_ps;
    double right_ps;
    bool open;
};

// Centre of the horizontal opening at the data thresholds, worst summer, or the instant of
// the least closure when the eye is shut everywhere. It is the PRBS7 eye of the bits that the lane
// compares on the transistors, and it assumes no noise or jitter.
Centre find_centre(const Parameters& parameters, const Settings& settings, double start_ps, double amplitude = 1);

double pulse_peak_ps(const Waveform& pulse);

// ERROR RATE
// log10 of the Gaussian tail beyond margin_volts for an rms of sigma_volts
double log10_error_rate(double margin_volts, double sigma_volts);

struct BathtubPoint {
    double offset_ui;   // instant from the eye centre
    double log10_rate;  // estimated rate there
};

// STATISTICAL EYE
// Random data at each summer: the residual ISI of every cursor of the pulse record but the main one,
// with the taps fed the sent bits, as a distribution on a fine voltage grid built cursor by cursor,
// with Gaussian noise at the summer and Gaussian jitter on the instant. The jitter averages over
// instants on a time grid about the centre, each with its own cursors. A half's rate is the rate
// among its own bits, the lane's rate the mean of the two halves.
class StatisticalEye {
public:
    StatisticalEye(const Parameters& parameters, const Settings& settings, double centre_ps, double noise_volts,
                   double jitter_ps, double amplitude = 1);

    double log10_rate(double instant_ps);
    double log10_rate(int summer, double instant_ps);

    // Vertical opening at the centre: twice the lesser margin of the ones and of the zeros to the
    // half's data slicer switching level, each margin where that level's rate among those bits is the target
    double opening(int summer, double target_log10 = -12);

    std::vector<BathtubPoint> bathtub();                   // rate within half a UI of the centre, 2 ps apart
    double horizontal_margin(double target_log10 = -12);  // UI around the centre at or below the target

private:
    struct Density {
        long first = 0;  // bin of mass[0], in volts_step_
        std::vector<double> mass;
        std::vector<double> below;  // mass of the bins before each one
    };

    void cursors(int summer, double instant_ps, double& main, std::vector<double>& residual) const;
    Density isi(const std::vector<double>& residual) const;
    Density shifted(const Density& density, double volts) const;
    double q(long bins) const;  // Gaussian tail beyond bins * volts_step_
    double tail(const Density& density, long shift) const;  // rate of x - shift * step + noise < 0
    double log10_tail(const Density& density) const;
    double noise_log10_rate(int summer, double instant_ps) const;
    double grid_log10_rate(int summer, long index);

    const Parameters& parameters_;
    Settings settings_;
    double centre_ps_, noise_volts_, jitter_ps_, amplitude_;
    double volts_step_ = 0, time_step_ps_ = 0;
    long noise_reach_ = 0;  // bins beyond which the noise tail is 0 or 1
    std::vector<double> q_table_;
    std::array<double, 2> level_{};  // data slicer switching levels
    std::array<std::map<long, double>, 2> grid_rates_;
};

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
