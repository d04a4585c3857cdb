#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace paceq {

constexpr int code_count = 16;
constexpr int tap_count = 3;
constexpr int tap_full_scale = 31;
constexpr int threshold_full_scale = 127;

enum Summer { even = 0, odd = 1 };
enum Slicer { data_even = 0, data_odd = 1, error_even = 2, error_odd = 3 };

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The link model reads every record. Responses alone leave the pulse records unchecked and do
// without the records' EMF and the error slicers' switching levels: the AMI library replaces the
// pulse records by the channel it is handed, and takes the error slicers from the threshold table
// when the file holds no error_switching records.
enum class Reading { link, responses };

// UI past its peak that a pulse record must reach: the postcursors of the taps and of their
// unsettled parts two UI later
constexpr int covered_postcursors = tap_count + 2;

// Samples at start_ps + n * step_ps, zero outside
struct Waveform {
    double start_ps = 0;
    double step_ps = 0;
    std::vector<double> volts;

    double end_ps() const { return start_ps + step_ps * (volts.size() - 1); }
    double at(double time_ps) const;
    double slope(double time_ps) const;  // volts per ps
};

struct Parameters {
    std::string corner;
    double unit_interval_ps = 0;
    double step_ps = 0;
    std::array<std::array<Waveform, code_count>, 2> pulse;
    std::array<std::array<Waveform, code_count>, 2> frontend;
    std::array<std::array<Waveform, code_count>, 2> padfront;  // pad to summer, optional, for the AMI library
    std::array<std::array<std::vector<double>, tap_count>, 2> tap_table;  // codes -31..31
    std::array<std::vector<double>, 4> threshold_table;                   // codes -127..127
    std::array<double, 4> offset{};
    double aperture_ps = 0;
    std::array<double, tap_count> tap_settle{};
    double clock_path_even_ps = 0;
    double clock_path_odd_ps = 0;
    double pad_delay_ps = 0;
    double deserialiser_ps = 0;
    double summer_common_mode = 0;
    double pulse_emf_vppd = 0;  // transmitter EMF of the pulse records
    std::array<std::map<int, double>, 4> error_switching;  // error slicers: code -> switching level at the summer

    bool has_padfront() const { return !padfront[even][0].volts.empty(); }
    bool has_frontend_codes() const { return !frontend[even][code_count - 1].volts.empty(); }  // every code, not code 0 alone
    double tap_step(int summer, int tap, int code) const;  // tap 1..3
    double threshold(int slicer, int code) const;
    double switching_level(int slicer, int code) const;  // summer differential at which the slicer switches
    double skew_ps(int summer) const { return summer == odd ? clock_path_odd_ps - clock_path_even_ps : 0.0; }
};

Parameters read_parameters(const std::string& path, Reading reading = Reading::link);
Parameters parse_parameters(const std::string& text, Reading reading = Reading::link);

// Throws unless the record reaches covered_postcursors UI past its peak and returns to near zero
void check_cover(const Waveform& record, double unit_interval_ps, const std::string& name);

int decode_sign_magnitude(unsigned value, int magnitude_bits);

}  // namespace paceq
