#include "channel.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace paceq {

constexpr double step_final_fraction = 0.1;  // of the peak, at the end of a step response

void fourier(std::vector<std::complex<double>>& values, bool inverse)
{
    size_t count = values.size();
    if (count == 0 || (count & (count - 1))) throw std::invalid_argument("transform length must be a power of 2");

    for (size_t i = 1, j = 0; i < count; ++i) {
        size_t bit = count >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(values[i], values[j]);
    }

    for (size_t length = 2; length <= count; length <<= 1) {
        double angle = 2 * M_PI / length * (inverse ? 1 : -1);
        std::complex<double> rotation(std::cos(angle), std::sin(angle));
        for (size_t first = 0; first < count; first += length) {
            std::complex<double> twiddle(1);
            for (size_t k = 0; k < length / 2; ++k) {
                auto upper = values[first + k];
                auto lower = values[first + k + length / 2] * twiddle;
                values[first + k] = upper + lower;
                values[first + k + length / 2] = upper - lower;
                twiddle *= rotation;
            }
        }
    }

    if (inverse)
        for (auto& value : values) value /= static_cast<double>(count);
}

std::vector<double> minimum_phase_impulse(const std::function<double(double)>& log_magnitude, double step_ps, int count)
{
    double step = step_ps * 1e-12;
    std::vector<std::complex<double>> spectrum(count);
    for (int k = 0; k <= count / 2; ++k) {
        spectrum[k] = log_magnitude(k / (count * step));
        if (k > 0 && k < count / 2) spectrum[count - k] = spectrum[k];
    }

    // FOLDED CEPSTRUM
    fourier(spectrum, true);
    for (int n = 1; n < count / 2; ++n) spectrum[n] = 2.0 * spectrum[n].real();
    spectrum[0] = spectrum[0].real();
    spectrum[count / 2] = spectrum[count / 2].real();
    for (int n = count / 2 + 1; n < count; ++n) spectrum[n] = 0;

    fourier(spectrum, false);
    for (auto& value : spectrum) value = std::exp(value);
    fourier(spectrum, true);

    std::vector<double> impulse(count);
    for (int n = 0; n < count; ++n) impulse[n] = spectrum[n].real() / step_ps;
    return impulse;
}

std::vector<double> loss_impulse(double a, double b, double length, double step_ps)
{
    if (a < 0 || b < 0 || length < 0) throw std::invalid_argument("loss coefficients must not be negative");
    constexpr int count = 1 << 15;
    auto impulse = minimum_phase_impulse(
        [&](double frequency) { return -length * (a * std::sqrt(frequency) + b * frequency); }, step_ps, count);

    // The skin-effect tail falls as t^-1.5 and still holds 5% of the DC gain after 20 ns, so the
    // impulse is kept to 80 ns, half the transform, beyond which the cepstrum wraps.
    impulse.resize(std::min<size_t>(impulse.size(), static_cast<size_t>(80000 / step_ps)));
    return impulse;
}

std::vector<double> step_file_impulse(const std::string& path, double step_ps, double& start_ps)
{
    std::ifstream file(path);
    if (!file) throw ParameterError("cannot read channel step response " + path);
    std::vector<double> times, values;
    std::string line;
    while (std::getline(file, line)) {
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream fields(line);
        double time, value;
        if (!(fields >> time)) continue;
        std::string extra;
        if (!(fields >> value) || (fields >> extra) || !std::isfinite(time) || !std::isfinite(value))
            throw ParameterError("channel step response: a line needs time and value: " + line);
        if (!times.empty() && time <= times.back()) throw ParameterError("channel step response: times must rise");
        times.push_back(time);
        values.push_back(value);
    }
    if (times.size() < 2) throw ParameterError("channel step response holds fewer than two points");

    // A step response settles at the channel's DC gain, where a pulse response returns to zero.
    double peak = 0;
    for (double value : values) peak = std::max(peak, std::abs(value));
    if (!(peak > 0) || std::abs(values.back()) < step_final_fraction * peak)
        throw ParameterError("channel step response " + path + " returns to near zero at its end, so it is a pulse, not a step");

    auto step_at = [&](double time) {
        if (time <= times.front()) return values.front();
        if (time >= times.back()) return values.back();
        size_t n = std::upper_bound(times.begin(), times.end(), time) - times.begin();
        double fraction = (time - times[n - 1]) / (times[n] - times[n - 1]);
        return values[n - 1] + fraction * (values[n] - values[n - 1]);
    };

    start_ps = times.front();
    size_t count = static_cast<size_t>((times.back() - times.front()) / step_ps);
    std::vector<double> impulse(count + 1);
    impulse[0] = values.front() / step_ps;
    for (size_t n = 1; n <= count; ++n)
        impulse[n] = (step_at(start_ps + n * step_ps) - step_at(start_ps + (n - 1) * step_ps)) / step_ps;
    return impulse;
}

// Through the transform, since a 30 ns record against an 80 ns channel is 10^8 products directly
Waveform convolve(const std::vector<double>& impulse, double impulse_start_ps, const Waveform& response)
{
    if (impulse.empty() || response.volts.empty()) throw std::invalid_argument("nothing to convolve");
    Waveform result;
    result.step_ps = response.step_ps;
    result.start_ps = response.start_ps + impulse_start_ps;
    const size_t length = response.volts.size() + impulse.size() - 1;
    size_t count = 1;
    while (count < length) count *= 2;

    std::vector<std::complex<double>> channel(count), record(count);
    for (size_t m = 0; m < impulse.size(); ++m) channel[m] = impulse[m] * response.step_ps;
    for (size_t n = 0; n < response.volts.size(); ++n) record[n] = response.volts[n];
    fourier(channel, false);
    fourier(record, false);
    for (size_t k = 0; k < count; ++k) record[k] *= channel[k];
    fourier(record, true);
    result.volts.resize(length);
    for (size_t n = 0; n < length; ++n) result.volts[n] = record[n].real();
    return result;
}

void apply_channel(Parameters& parameters, const std::vector<double>& impulse, double impulse_start_ps)
{
    if (!parameters.has_frontend_codes())
        throw ParameterError("the parameter file holds the front end at code 0 alone, so no other channel can be applied");
    for (int summer = 0; summer < 2; ++summer)
        for (int code = 0; code < code_count; ++code)
            parameters.pulse[summer][code] = convolve(impulse, impulse_start_ps, parameters.frontend[summer][code]);
}

}  // namespace paceq
