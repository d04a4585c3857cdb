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

std::vector<Sample> prbs_samples(const Parameters& parameters, const Settings& settings, double instant_ps,
                                 double amplitude)
{
    constexpr int warm_up = 64;
    constexpr int period = 127;
    // The taps are fed the sent bits, as in an error-free DFE. Where every decision is right this is
    // the lane's own summer; where the decisions go wrong (a tap that outweighs the cursor holds
    // the slicer at one rail), the eye reads shut instead of measuring a stuck link.
    Link link(parameters, instant_ps);
    link.feedback_sent = true;
    link.amplitude = amplitude;
    std::vector<Sample> samples;
    for (int k = 0; k < warm_up + 2 * period; ++k) {
        Sample sample = link.next(settings);
        if (k >= warm_up) samples.push_back(sample);
    }
    return samples;
}

Eye measure_eye(const Parameters& parameters, const Settings& settings, double instant_ps, double amplitude)
{
    std::array<double, 2> lowest_one, highest_zero;
    lowest_one.fill(std::numeric_limits<double>::infinity());
    highest_zero.fill(-std::numeric_limits<double>::infinity());
    for (const Sample& sample : prbs_samples(parameters, settings, instant_ps, amplitude)) {
        if (sample.sent)
            lowest_one[sample.summer] = std::min(lowest_one[sample.summer], sample.volts);
        else
            highest_zero[sample.summer] = std::max(highest_zero[sample.summer], sample.volts);
    }

    Eye eye;
    for (int summer = 0; summer < 2; ++summer) {
        int slicer = summer == even ? data_even : data_odd;
        double switching = parameters.switching_level(slicer, settings.thresholds[slicer]);
        eye.height[summer] = lowest_one[summer] - highest_zero[summer];
        eye.above[summer] = lowest_one[summer] - switching;
        eye.below[summer] = switching - highest_zero[summer];
    }
    return eye;
}

// SAMPLING PHASE
Centre find_centre(const Parameters& parameters, const Settings& settings, double start_ps, double amplitude)
{
    const double ui = parameters.unit_interval_ps;
    const double scan_step = 5;
    auto opening = [&](double instant) { return measure_eye(parameters, settings, instant, amplitude).opening(); };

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

// ERROR RATE
double log10_error_rate(double margin_volts, double sigma_volts)
{
    if (sigma_volts <= 0) return margin_volts > 0 ? -std::numeric_limits<double>::infinity() : std::log10(0.5);
    double x = margin_volts / sigma_volts;
    if (x < 30) return std::log10(0.5 * std::erfc(x / std::sqrt(2.0)));

    // Asymptotic tail, where erfc underflows
    return (-0.5 * x * x) / std::log(10.0) - std::log10(x * std::sqrt(2 * M_PI));
}

// STATISTICAL EYE
namespace {

constexpr int grid_bins = 8192;          // voltage grid across the largest sum of |cursors|
constexpr double jitter_reach = 8;       // jitter nodes to 8 sigma
constexpr int jitter_nodes_per_sigma = 8;
constexpr double noise_reach_sigma = 40;  // the Gaussian tail underflows beyond
constexpr double bathtub_step_ps = 2;

double log10_sum(double a, double b)
{
    if (a == -std::numeric_limits<double>::infinity()) return b;
    if (b == -std::numeric_limits<double>::infinity()) return a;
    double high = std::max(a, b);
    return high + std::log10(std::pow(10.0, a - high) + std::pow(10.0, b - high));
}

}  // namespace

StatisticalEye::StatisticalEye(const Parameters& parameters, const Settings& settings, double centre_ps,
                               double noise_volts, double jitter_ps, double amplitude)
    : parameters_(parameters), settings_(settings), centre_ps_(centre_ps), noise_volts_(noise_volts),
      jitter_ps_(jitter_ps), amplitude_(amplitude)
{
    if (!std::isfinite(noise_volts) || noise_volts < 0 || !std::isfinite(jitter_ps) || jitter_ps < 0)
        throw std::invalid_argument("noise and jitter must be finite and not negative");
    time_step_ps_ = jitter_ps > 0 ? std::clamp(jitter_ps / 2, 0.25, 2.0) : 2.0;
    for (int summer = 0; summer < 2; ++summer) {
        int slicer = summer == even ? data_even : data_odd;
        level_[summer] = parameters.switching_level(slicer, settings.thresholds[slicer]);
    }

    // VOLTAGE GRID
    double span = 0;
    for (int summer = 0; summer < 2; ++summer) {
        double main;
        std::vector<double> residual;
        cursors(summer, centre_ps, main, residual);
        double sum = std::abs(main) + std::abs(level_[summer]);
        for (double value : residual) sum += std::abs(value);
        span = std::max(span, sum);
    }
    volts_step_ = span > 0 ? span / grid_bins : 1e-9;

    // NOISE TAIL
    if (noise_volts > 0) {
        noise_reach_ = static_cast<long>(std::ceil(noise_reach_sigma * noise_volts / volts_step_)) + 1;
        q_table_.resize(2 * noise_reach_ + 1);
        for (long n = -noise_reach_; n <= noise_reach_; ++n)
            q_table_[n + noise_reach_] = 0.5 * std::erfc(n * volts_step_ / (noise_volts * std::sqrt(2.0)));
    }
}

// Main cursor and the residual of every other cursor, with tap j fed the sent bit j and j + 2 UI back
void StatisticalEye::cursors(int summer, double instant_ps, double& main, std::vector<double>& residual) const
{
    Cursors sampled = sample_cursors(parameters_, summer, settings_.eq_code, instant_ps);
    int first = std::min(sampled.first, 0);
    int last = std::max(sampled.last(), tap_count + 2);
    std::vector<double> values(last - first + 1, 0.0);
    for (int index = sampled.first; index <= sampled.last(); ++index) values[index - first] = amplitude_ * sampled.at(index);
    for (int j = 1; j <= tap_count; ++j) {
        double step = parameters_.tap_step(summer, j, settings_.taps[j - 1]);
        double settled = parameters_.tap_settle[j - 1];
        values[j - first] += settled * step;
        values[j + 2 - first] += (1 - settled) * step;
    }
    main = values[-first];
    residual.clear();
    for (int index = first; index <= last; ++index)
        if (index != 0 && values[index - first] != 0) residual.push_back(values[index - first]);
}

// Each cursor c adds +c or -c with equal odds. A cursor between bins splits its mass between the
// two nearest, which keeps the mean and adds less than a bin of spread.
StatisticalEye::Density StatisticalEye::isi(const std::vector<double>& residual) const
{
    std::vector<double> order(residual);
    // Ties broken by value, so that every C++ library adds them in one order
    std::sort(order.begin(), order.end(), [](double a, double b) {
        return std::abs(a) != std::abs(b) ? std::abs(a) < std::abs(b) : a < b;
    });

    Density density;
    density.mass = {1.0};
    std::vector<double> next;
    for (double cursor : order) {
        double bins = std::abs(cursor) / volts_step_;
        long whole = static_cast<long>(std::floor(bins));
        double part = bins - whole;
        size_t width = density.mass.size();
        next.assign(width + 2 * whole + 2, 0.0);
        // old bin n lands at n + whole (+1) and n - whole (-1), indices shifted by whole + 1
        for (size_t n = 0; n < width; ++n) {
            double half = 0.5 * density.mass[n];
            if (half == 0) continue;
            next[n + 2 * whole + 1] += (1 - part) * half;
            next[n + 2 * whole + 2] += part * half;
            next[n + 1] += (1 - part) * half;
            next[n] += part * half;
        }
        density.first -= whole + 1;
        density.mass.swap(next);
    }
    return density;
}

StatisticalEye::Density StatisticalEye::shifted(const Density& density, double volts) const
{
    double bins = volts / volts_step_;
    long whole = static_cast<long>(std::floor(bins));
    double part = bins - whole;
    Density result;
    result.first = density.first + whole;
    result.mass.assign(density.mass.size() + 1, 0.0);
    for (size_t n = 0; n < density.mass.size(); ++n) {
        result.mass[n] += (1 - part) * density.mass[n];
        result.mass[n + 1] += part * density.mass[n];
    }
    result.below.resize(result.mass.size() + 1);
    result.below[0] = 0;
    for (size_t n = 0; n < result.mass.size(); ++n) result.below[n + 1] = result.below[n] + result.mass[n];
    return result;
}

double StatisticalEye::q(long bins) const
{
    if (noise_volts_ <= 0) return bins < 0 ? 1.0 : bins == 0 ? 0.5 : 0.0;
    if (bins < -noise_reach_) return 1.0;
    if (bins > noise_reach_) return 0.0;
    return q_table_[bins + noise_reach_];
}

// Probability that x - shift * step + noise < 0 for x of the density
double StatisticalEye::tail(const Density& density, long shift) const
{
    const long count = static_cast<long>(density.mass.size());
    const long reach = noise_volts_ > 0 ? noise_reach_ : 0;
    long low = std::clamp(shift - reach - density.first, 0L, count);  // bins below it see a tail of 1
    long high = std::clamp(shift + reach - density.first + 1, 0L, count);
    double sum = density.below[low];
    for (long n = low; n < high; ++n) sum += density.mass[n] * q(density.first + n - shift);
    return sum;
}

// log10 of tail(density, 0), through logarithms where the sum underflows
double StatisticalEye::log10_tail(const Density& density) const
{
    double sum = tail(density, 0);
    if (sum > 1e-280 || noise_volts_ <= 0) return sum > 0 ? std::log10(sum) : -std::numeric_limits<double>::infinity();
    // The tail falls with the bin and no mass exceeds 1, so bins whose tail alone lies 20 decades
    // below the largest term so far add nothing.
    double result = -std::numeric_limits<double>::infinity();
    for (size_t n = 0; n < density.mass.size(); ++n) {
        double tail_log10 = log10_error_rate((density.first + static_cast<long>(n)) * volts_step_, noise_volts_);
        if (tail_log10 < result - 20) break;
        if (density.mass[n] > 0) result = log10_sum(result, std::log10(density.mass[n]) + tail_log10);
    }
    return result;
}

// Without jitter: the ones err where c0 + isi + noise < V, the zeros where -c0 + isi + noise > V,
// which for a symmetric isi is c0 + V + isi + noise < 0.
double StatisticalEye::noise_log10_rate(int summer, double instant_ps) const
{
    double main;
    std::vector<double> residual;
    cursors(summer, instant_ps, main, residual);
    Density spread = isi(residual);
    double ones = log10_tail(shifted(spread, main - level_[summer]));
    double zeros = log10_tail(shifted(spread, main + level_[summer]));
    return log10_sum(ones, zeros) + std::log10(0.5);
}

double StatisticalEye::grid_log10_rate(int summer, long index)
{
    auto found = grid_rates_[summer].find(index);
    if (found != grid_rates_[summer].end()) return found->second;
    double rate = noise_log10_rate(summer, centre_ps_ + index * time_step_ps_);
    grid_rates_[summer][index] = rate;
    return rate;
}

// The jitter average takes the rate between grid instants from its logarithm, which is smooth in time.
double StatisticalEye::log10_rate(int summer, double instant_ps)
{
    auto at = [&](double time_ps) {
        double position = (time_ps - centre_ps_) / time_step_ps_;
        long index = static_cast<long>(std::floor(position + 1e-9));
        double part = std::max(position - index, 0.0);
        double low = grid_log10_rate(summer, index);
        if (part < 1e-9) return low;
        double high = grid_log10_rate(summer, index + 1);
        if (std::isfinite(low) && std::isfinite(high)) return (1 - part) * low + part * high;
        return log10_sum(low + std::log10(1 - part), high + std::log10(part));
    };
    if (jitter_ps_ <= 0) return at(instant_ps);

    const int reach = static_cast<int>(jitter_reach * jitter_nodes_per_sigma);
    std::vector<double> terms;  // log10 of weight times rate
    double weights = 0, highest = -std::numeric_limits<double>::infinity();
    for (int k = -reach; k <= reach; ++k) {
        double exponent = -0.5 * k * k / double(jitter_nodes_per_sigma * jitter_nodes_per_sigma);
        weights += std::exp(exponent);
        terms.push_back(exponent / std::log(10.0) + at(instant_ps + k * jitter_ps_ / jitter_nodes_per_sigma));
        highest = std::max(highest, terms.back());
    }
    if (!std::isfinite(highest)) return highest;
    double sum = 0;
    for (double term : terms) sum += std::pow(10.0, term - highest);
    return highest + std::log10(sum / weights);
}

double StatisticalEye::log10_rate(double instant_ps)
{
    return log10_sum(log10_rate(even, instant_ps), log10_rate(odd, instant_ps)) + std::log10(0.5);
}

double StatisticalEye::opening(int summer, double target_log10)
{
    // JITTER NODES ON THE TIME GRID
    const long reach = jitter_ps_ > 0 ? static_cast<long>(std::ceil(jitter_reach * jitter_ps_ / time_step_ps_)) : 0;
    std::vector<double> weights;
    std::vector<Density> ones, zeros;
    double total = 0;
    for (long n = -reach; n <= reach; ++n) {
        double time = n * time_step_ps_;
        weights.push_back(jitter_ps_ > 0 ? std::exp(-0.5 * time * time / (jitter_ps_ * jitter_ps_)) : 1.0);
        total += weights.back();
        double main;
        std::vector<double> residual;
        cursors(summer, centre_ps_ + time, main, residual);
        Density spread = isi(residual);
        ones.push_back(shifted(spread, main - level_[summer]));
        zeros.push_back(shifted(spread, main + level_[summer]));
    }
    for (double& weight : weights) weight /= total;

    // MARGIN OF EACH SIDE
    // The rate at a level moved by u bins rises with u; the margin is where it meets the target.
    const double target = std::pow(10.0, target_log10);
    auto margin = [&](const std::vector<Density>& side) {
        auto rate = [&](long shift) {
            double sum = 0;
            for (size_t j = 0; j < side.size(); ++j) sum += weights[j] * tail(side[j], shift);
            return sum;
        };
        long low = std::numeric_limits<long>::max(), high = std::numeric_limits<long>::min();
        for (const Density& density : side) {
            low = std::min(low, density.first);
            high = std::max(high, density.first + static_cast<long>(density.mass.size()));
        }
        low -= noise_reach_ + 2;
        high += noise_reach_ + 2;
        while (high - low > 1) {
            long middle = low + (high - low) / 2;
            (rate(middle) <= target ? low : high) = middle;
        }
        double below = rate(low), above = rate(high);
        double part = below > 0 ? (std::log(target) - std::log(below)) / (std::log(above) - std::log(below))
                                : (target - below) / (above - below);
        return (low + std::clamp(part, 0.0, 1.0)) * volts_step_;
    };
    return 2 * std::min(margin(ones), margin(zeros));
}

std::vector<BathtubPoint> StatisticalEye::bathtub()
{
    const double ui = parameters_.unit_interval_ps;
    const long stride = std::max(1L, std::lround(bathtub_step_ps / time_step_ps_));
    const long reach = static_cast<long>(0.5 * ui / time_step_ps_) / stride * stride;
    std::vector<BathtubPoint> curve;
    for (long n = -reach; n <= reach; n += stride)
        curve.push_back({n * time_step_ps_ / ui, log10_rate(centre_ps_ + n * time_step_ps_)});
    return curve;
}

// The span is followed out from the centre one grid step at a time, and each edge is placed
// between the last grid instant within the target and the first beyond it.
double StatisticalEye::horizontal_margin(double target_log10)
{
    const double ui = parameters_.unit_interval_ps;
    double centre = log10_rate(centre_ps_);
    if (!(centre <= target_log10)) return 0;
    double span = 0;
    for (int direction : {-1, 1}) {
        double inside = centre;
        long n = 1;
        for (;; ++n) {
            if (n * time_step_ps_ > ui) throw std::runtime_error("the statistical eye is open for more than one UI");
            double outside = log10_rate(centre_ps_ + direction * n * time_step_ps_);
            if (outside > target_log10) {
                double part = std::isfinite(inside) ? (target_log10 - inside) / (outside - inside) : 1.0;
                span += (n - 1 + part) * time_step_ps_;
                break;
            }
            inside = outside;
        }
    }
    return span / ui;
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
