#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace paceq {

// CURSORS
double Cursors::at(int index) const
{
    int i = index - first;
    return i >= 0 && i < static_cast<int>(values.size()) ? values[i] : 0.0;
}

Cursors sample_cursors(const Parameters& parameters, int summer, int code, double instant_ps)
{
    constexpr int points = 9;
    const double ui = parameters.unit_interval_ps;
    const double aperture = parameters.aperture_ps;
    const Waveform& pulse = parameters.pulse[summer][code];
    const double instant = instant_ps + parameters.skew_ps(summer);

    Cursors cursors;
    cursors.first = static_cast<int>(std::ceil((pulse.start_ps - instant) / ui));
    int last = static_cast<int>(std::floor((pulse.end_ps() - instant) / ui));
    cursors.values.assign(std::max(last - cursors.first + 1, 0), 0.0);
    cursors.slopes.assign(cursors.values.size(), 0.0);
    for (size_t i = 0; i < cursors.values.size(); ++i) {
        double centre = instant + (cursors.first + static_cast<int>(i)) * ui;
        for (int p = 0; p < points; ++p) {
            double time = centre + aperture * ((p + 0.5) / points - 0.5);
            cursors.values[i] += pulse.at(time) / points;
            cursors.slopes[i] += pulse.slope(time) / points;
        }
    }
    return cursors;
}

// NOISE
double Gaussian::uniform()
{
    double value = static_cast<double>(engine_()) / 18446744073709551616.0;
    return value < 1 ? value : std::nextafter(1.0, 0.0);
}

double Gaussian::operator()()
{
    if (has_saved_) {
        has_saved_ = false;
        return saved_;
    }
    double x, y, radius;
    do {
        x = 2 * uniform() - 1;
        y = 2 * uniform() - 1;
        radius = x * x + y * y;
    } while (radius > 1 || radius == 0);
    const double scale = std::sqrt(-2 * std::log(radius) / radius);
    saved_ = x * scale;
    has_saved_ = true;
    return y * scale;
}

Link::Link(const Parameters& parameters, double instant_ps, std::uint64_t seed) : parameters_(parameters), gauss_(seed)
{
    decisions_.fill(-1);
    level_code_.fill(threshold_full_scale + 1);
    set_instant(instant_ps);
}

void Link::set_instant(double instant_ps)
{
    const double ui = parameters_.unit_interval_ps;
    int first = 0, last = 0;
    for (int summer = 0; summer < 2; ++summer)
        for (const Waveform& pulse : parameters_.pulse[summer]) {
            double instant = instant_ps + parameters_.skew_ps(summer);
            first = std::min(first, static_cast<int>(std::ceil((pulse.start_ps - instant) / ui)));
            last = std::max(last, static_cast<int>(std::floor((pulse.end_ps() - instant) / ui)));
        }
    first_index_ = first;
    instant_ps_ = instant_ps;
    for (auto& summer : sampled_) summer.fill(false);

    size_t reach = static_cast<size_t>(last - first + 1) + 8;
    size_t size = 64;
    while (size < 2 * reach) size *= 2;
    if (size > history_) {
        if (generated_ > 0) throw std::logic_error("the symbol history cannot grow once bits are sent");
        history_ = size;
        symbols_.assign(history_, 0.0);
        sent_.assign(history_, 0);
    }
}

const Cursors& Link::cursors(int summer, int code)
{
    if (!sampled_[summer][code]) {
        cursors_[summer][code] = sample_cursors(parameters_, summer, code, instant_ps_);
        sampled_[summer][code] = true;
    }
    return cursors_[summer][code];
}

double Link::switching_level(int slicer, int code)
{
    if (level_code_[slicer] != code) {
        level_[slicer] = parameters_.switching_level(slicer, code);
        level_code_[slicer] = code;
    }
    return level_[slicer];
}

// Sum of weight i times the symbol of bit newest - i, in four partial sums that the processor
// can add side by side
double Link::dot(const std::vector<double>& weights, long newest, size_t count) const
{
    const size_t mask = history_ - 1;
    double sums[4] = {0, 0, 0, 0};
    size_t i = 0;
    for (; i + 4 <= count; i += 4)
        for (size_t j = 0; j < 4; ++j) sums[j] += weights[i + j] * symbols_[(newest - i - j) & mask];
    for (; i < count; ++i) sums[0] += weights[i] * symbols_[(newest - i) & mask];
    return (sums[0] + sums[1]) + (sums[2] + sums[3]);
}

// ONE BIT
// s(k) = sum_i v(tau + i UI) a(k-i) + sum_j T_j(tap_j) [F_j d(k-j) + (1 - F_j) d(k-j-2)] + n(k)
Sample Link::next(const Settings& settings)
{
    const long k = next_bit_++;
    const int summer = k & 1;
    const int code = settings.eq_code;

    // Bits up to the latest one that reaches the instant, and never fewer than bit k itself (an
    // instant before the pulse record starts has no precursor, so first_index_ may be 0).
    while (generated_ <= k - first_index_) {
        bool bit = transmitter_.next();
        symbols_[generated_ & (history_ - 1)] = amplitude * (bit ? 1.0 : -1.0);
        sent_[generated_ & (history_ - 1)] = bit;
        ++generated_;
    }
    const size_t mask = history_ - 1;
    auto decision = [&](int back) { return decisions_[(k - back) & 7]; };

    double delay = jitter_ps > 0 ? jitter_ps * gauss_() : 0.0;
    double volts = 0;
    if (settings.cal) {
        volts = cal_leak * symbols_[k & mask];
    } else {
        // Bit k - first - i meets cursor i, and bits before the first sent one are idle.
        const Cursors& sampled = cursors(summer, code);
        const long newest = k - sampled.first;
        const size_t count = std::min<size_t>(sampled.values.size(), static_cast<size_t>(std::max(newest + 1, 0L)));
        volts = dot(sampled.values, newest, count);
        if (delay != 0) volts += delay * dot(sampled.slopes, newest, count);
    }

    for (int j = 1; j <= tap_count; ++j) {
        double step = parameters_.tap_step(summer, j, settings.taps[j - 1]);
        double settled = parameters_.tap_settle[j - 1];
        volts += step * (settled * decision(j) + (1 - settled) * decision(j + 2));
    }

    if (noise_volts > 0) volts += noise_volts * gauss_();

    const int data_slicer = summer == even ? data_even : data_odd;
    const int error_slicer = summer == even ? error_even : error_odd;
    Sample sample;
    sample.bit_index = k;
    sample.summer = summer;
    sample.sent = sent_[k & mask];
    sample.volts = volts;
    sample.data = volts > switching_level(data_slicer, settings.thresholds[data_slicer]);
    sample.error = volts > switching_level(error_slicer, settings.thresholds[error_slicer]);
    decisions_[k & 7] = (feedback_sent ? sample.sent : sample.data) ? 1 : -1;
    return sample;
}

}  // namespace paceq
