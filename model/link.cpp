#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace paceq {

Link::Link(const Parameters& parameters, double instant_ps, std::uint64_t seed)
    : offset(parameters.offset), tap_table(parameters.tap_table), parameters_(parameters), random_(seed)
{
    decisions_.fill(-1);
    set_instant(instant_ps);
}

// CURSORS
// Each cursor is the pulse averaged over the slicer aperture, and its slope gives the
// first-order change of the sample with a jittered instant.
void Link::set_instant(double instant_ps)
{
    const double ui = parameters_.unit_interval_ps;
    const auto& reference = parameters_.pulse[even][0];
    first_index_ = static_cast<int>(std::ceil((reference.start_ps - instant_ps) / ui));
    int last_index = static_cast<int>(std::floor((reference.end_ps() - instant_ps) / ui));
    for (int summer = 0; summer < 2; ++summer)
        for (const auto& waveform : parameters_.pulse[summer])
            last_index = std::max(last_index, static_cast<int>(std::floor((waveform.end_ps() - instant_ps) / ui)));
    if (last_index - first_index_ + 1 >= history / 2) throw std::runtime_error("pulse longer than the symbol history");

    constexpr int points = 9;
    const double aperture = parameters_.aperture_ps;
    for (int summer = 0; summer < 2; ++summer) {
        for (int code = 0; code < code_count; ++code) {
            const auto& pulse = parameters_.pulse[summer][code];
            auto& h = cursors_[summer][code];
            auto& g = slopes_[summer][code];
            h.assign(last_index - first_index_ + 1, 0.0);
            g.assign(h.size(), 0.0);
            for (size_t i = 0; i < h.size(); ++i) {
                double centre = instant_ps + (first_index_ + static_cast<int>(i)) * ui;
                for (int p = 0; p < points; ++p) {
                    double time = centre + aperture * ((p + 0.5) / points - 0.5);
                    h[i] += pulse.at(time) / points;
                    g[i] += pulse.slope(time) / points;
                }
            }
        }
    }
    instant_ps_ = instant_ps;
}

double Link::cursor(int summer, int code, int index) const
{
    int i = index - first_index_;
    const auto& h = cursors_[summer][code];
    return i >= 0 && i < static_cast<int>(h.size()) ? h[i] : 0.0;
}

// ONE BIT
// s(k) = sum_i v(tau + i UI) a(k-i) + sum_j T_j(tap_j) [F_j d(k-j) + (1 - F_j) d(k-j-2)] + n(k)
Sample Link::next(const Settings& settings)
{
    const long k = next_bit_++;
    const int summer = k & 1;
    const int code = settings.eq_code;

    // Bits up to the latest one that reaches the instant, and never fewer than bit k itself (an
    // instant before the pulse record starts has no precursor, so first_index_ > 0).
    while (generated_ <= k - std::min(first_index_, 0)) {
        bool bit = transmitter_.next();
        symbols_[generated_ % history] = amplitude * (bit ? 1.0 : -1.0);
        sent_[generated_ % history] = bit;
        ++generated_;
    }
    auto symbol = [&](long index) { return index < 0 ? 0.0 : symbols_[index % history]; };
    auto decision = [&](int back) { return decisions_[(k - back) & 7]; };

    double delay = jitter_ps > 0 ? jitter_ps * gauss_(random_) : 0.0;
    double volts = 0;
    if (settings.cal) {
        volts = cal_leak * symbol(k);
    } else {
        const auto& h = cursors_[summer][code];
        const auto& g = slopes_[summer][code];
        for (size_t i = 0; i < h.size(); ++i) volts += (h[i] + g[i] * delay) * symbol(k - first_index_ - static_cast<long>(i));
    }

    for (int j = 1; j <= tap_count; ++j) {
        int tap = settings.taps[j - 1];
        if (tap < -tap_full_scale || tap > tap_full_scale) throw std::out_of_range("tap code");
        double step = tap_table[summer][j - 1][tap + tap_full_scale];
        double settled = parameters_.tap_settle[j - 1];
        volts += step * (settled * decision(j) + (1 - settled) * decision(j + 2));
    }

    if (noise_volts > 0) volts += noise_volts * gauss_(random_);

    const int data_slicer = summer == even ? data_even : data_odd;
    const int error_slicer = summer == even ? error_even : error_odd;
    Sample sample;
    sample.bit_index = k;
    sample.summer = summer;
    sample.sent = sent_[k % history];
    sample.volts = volts;
    sample.data = volts + offset[data_slicer] > parameters_.threshold(data_slicer, settings.thresholds[data_slicer]);
    sample.error = volts + offset[error_slicer] > parameters_.threshold(error_slicer, settings.thresholds[error_slicer]);
    decisions_[k & 7] = (feedback_sent ? sample.sent : sample.data) ? 1 : -1;
    return sample;
}

}  // namespace paceq
