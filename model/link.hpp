#pragma once

#include <array>
#include <cstdint>
#include <random>
#include <vector>

#include "parameters.hpp"

namespace paceq {

struct Settings {
    int eq_code = 0;
    std::array<int, tap_count> taps{};
    std::array<int, 4> thresholds{};  // indexed by Slicer
    bool cal = false;
};

struct Sample {
    long bit_index;
    int summer;
    bool sent;     // transmitted bit
    double volts;  // summer differential at the instant
    bool data;
    bool error;
};

class Prbs7 {
public:
    explicit Prbs7(unsigned seed = 0x7f) : state_(seed & 0x7f ? seed & 0x7f : 0x7f) {}
    bool next()
    {
        bool bit = ((state_ >> 5) ^ (state_ >> 6)) & 1;  // b[n-6] ^ b[n-7]
        state_ = ((state_ << 1) | bit) & 0x7f;
        return bit;
    }

private:
    unsigned state_;
};

// CURSORS
// v(instant + i UI) for i from first on, each averaged over the slicer aperture, with its slope for a
// first-order jittered instant. The instant is the summer's own: the odd one adds the clock skew.
struct Cursors {
    int first = 0;
    std::vector<double> values;
    std::vector<double> slopes;

    int last() const { return first + static_cast<int>(values.size()) - 1; }
    double at(int index) const;
};

Cursors sample_cursors(const Parameters& parameters, int summer, int code, double instant_ps);


// Normal deviates by the polar method on uniforms of one 64-bit draw each. It is written out
// because the C++ libraries' normal_distribution differ, and the AMI library, built on another
// one, must train on the same noise as the model.
class Gaussian {
public:
    explicit Gaussian(std::uint64_t seed) : engine_(seed) {}
    double operator()();

private:
    double uniform();
    std::mt19937_64 engine_;
    double saved_ = 0;
    bool has_saved_ = false;
};

class Link {
public:
    Link(const Parameters& parameters, double instant_ps, std::uint64_t seed = 1);

    void set_instant(double instant_ps);
    double instant_ps() const { return instant_ps_; }

    Sample next(const Settings& settings);

    double cursor(int summer, int code, int index) { return cursors(summer, code).at(index); }

    // SOURCE AND IMPAIRMENTS
    double amplitude = 1;    // transmitter scale, 0 holds the line idle
    double noise_volts = 0;  // rms at the summer output
    double jitter_ps = 0;    // rms on the sampling instant
    double cal_leak = 0;     // fraction of the symbol that reaches the summer while cal is asserted
    bool feedback_sent = false;  // taps fed by the sent bits (an error-free DFE), for the eye; else by the decisions

private:
    const Parameters& parameters_;
    double instant_ps_ = 0;
    int first_index_ = 0;  // most negative cursor index of either summer (precursors)
    std::array<std::array<Cursors, code_count>, 2> cursors_;  // sampled at a code's first use
    std::array<std::array<bool, code_count>, 2> sampled_{};
    std::array<int, 4> level_code_{};
    std::array<double, 4> level_{};  // switching level of each slicer at level_code_
    const Cursors& cursors(int summer, int code);
    double dot(const std::vector<double>& weights, long newest, size_t count) const;
    double switching_level(int slicer, int code);

    // The history holds every bit that a cursor reaches, and a power of two of them.
    size_t history_ = 0;
    Prbs7 transmitter_;
    std::vector<double> symbols_;
    std::vector<char> sent_;
    std::array<int, 8> decisions_{};
    long next_bit_ = 0;
    long generated_ = 0;

    Gaussian gauss_;
};

}  // namespace paceq
