#pragma once

#include <cstdint>
#include <functional>
#include <memory>
#include <vector>

#include "link.hpp"
#include "measure.hpp"

class Vpaceq_logic;
class VerilatedContext;

namespace paceq {

// REGISTER MAP
namespace reg {
constexpr int control = 0x00, status = 0x01, eligible = 0x02, full_scale = 0x03, kept_code = 0x04;
constexpr int error_count = 0x05, level = 0x06, taps12 = 0x07, tap3 = 0x08, trim_data = 0x09, trim_error = 0x0A;
constexpr int cal_timeout = 0x0B, cal_settle = 0x0C, code_settle = 0x0D, adapt_words = 0x0E, majority_words = 0x0F;
constexpr int min_ones = 0x10, min_level = 0x11, tap1_bound = 0x12, retry_wait = 0x13, cal_step_words = 0x14;
constexpr int lock_timeout = 0x15, code_record = 0x20, code_taps = 0x30;
}  // namespace reg

namespace status {
constexpr unsigned cal_fail = 1u << 4, no_code = 1u << 5, none_eligible = 1u << 6, prbs_lock = 1u << 7;
constexpr unsigned timeout = 1u << 8, trim_end = 1u << 9, write_refused = 1u << 10;
constexpr unsigned shut_eye = 1u << 11, full_scale_tracking = 1u << 12, sweep_restarted = 1u << 13;
}  // namespace status

enum State { reset_state = 0, calibrate = 1, cal_settle_state = 2, sweep_settle = 3, sweep_adapt = 4, choose = 5,
             readapt = 6, track = 7, retry_wait_state = 8, fail = 9, idle = 10 };

const char* state_name(int state);

struct TracePoint {
    long word_clock;
    int state;
    int eq_code;
    int level;
    std::array<int, tap_count> taps;
};

// One UI from the data and error slicers
struct Decision {
    bool data;
    bool error;
};

// The Verilated logic behind the deserialiser, clocked once every 8 decisions. run() takes the
// decisions from the link model's slicers, and an outside slicer path hands in its own through push().
class Receiver {
    // The link reads this copy, so a receiver outlives the parameters it was built from.
    Parameters parameters_;

public:
    Receiver(const Parameters& parameters, double instant_ps, std::uint64_t seed = 1);
    ~Receiver();

    Link link;

    void reset(int word_clocks = 4);
    void run(long word_clocks);
    void push(Decision decision);
    long run_until(const std::function<bool()>& done, long limit_word_clocks);  // word clocks taken, -1 at the limit
    void write(int address, unsigned value);
    unsigned read(int address);

    // The link reads the tap tables at every bit, and samples each code's pulse at its first use.
    Parameters& parameters() { return parameters_; }
    Settings settings() const { return settings_; }
    int state() const { return status_ & 0xf; }
    unsigned status() const { return status_; }
    int level() const { return level_; }
    long word_clock() const { return word_clock_; }
    long bits() const { return bits_; }
    unsigned word() const;
    bool word_valid() const;

    // observers
    bool tracing = false;
    bool monitor_level = true;  // false reads status at every word clock
    std::vector<TracePoint> trace;
    std::function<void(Receiver&)> on_word_clock;
    LatencyMeter latency;
    long decision_errors = 0;  // data decisions against sent bits since the last clear
    long compared_bits = 0;
    void clear_errors() { decision_errors = compared_bits = 0; }

private:
    void cycle(unsigned data, unsigned error);
    void sample_outputs();

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpaceq_logic> logic_;
    Settings settings_;
    unsigned status_ = 0;
    int level_ = 0;
    long cycle_ = 0;
    long word_clock_ = 0;
    long bits_ = 0;
    unsigned data_ = 0, error_ = 0;  // byte being deserialised
    bool monitoring_ = true;
    int monitor_address_ = reg::status;
};

}  // namespace paceq
