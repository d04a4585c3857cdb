#pragma once

#include <complex>
#include <functional>
#include <string>
#include <vector>

#include "parameters.hpp"

namespace paceq {

void fourier(std::vector<std::complex<double>>& values, bool inverse);

// Impulse in 1/ps whose spectrum has the given log magnitude (nepers against Hz) and minimum phase
std::vector<double> minimum_phase_impulse(const std::function<double(double)>& log_magnitude, double step_ps, int count);

// Channel loss exp(-length (a sqrt(f) + b f)), a in Np/sqrt(Hz), b in Np/Hz
std::vector<double> loss_impulse(double a, double b, double length, double step_ps);

// Step response file (time ps, output per volt of input step) as an impulse in 1/ps; start_ps gets its first time
std::vector<double> step_file_impulse(const std::string& path, double step_ps, double& start_ps);

Waveform convolve(const std::vector<double>& impulse, double impulse_start_ps, const Waveform& response);

// Replace every pulse by the front end behind the channel
void apply_channel(Parameters& parameters, const std::vector<double>& impulse, double impulse_start_ps);

}  // namespace paceq
