#include "receiver.hpp"

#include <stdexcept>

#include "Vpaceq_logic.h"
#include "verilated.h"

namespace paceq {

const char* state_name(int state)
{
    static const char* names[] = {"RESET", "CALIBRATE", "CAL_SETTLE", "SWEEP_SETTLE", "SWEEP_ADAPT", "CHOOSE",
                                  "READAPT", "TRACK", "RETRY_WAIT", "FAIL", "IDLE"};
    return state >= 0 && state <= idle ? names[state] : "UNKNOWN";
}

Receiver::Receiver(const Parameters& parameters, double instant_ps, std::uint64_t seed)
    : parameters_(parameters), link(parameters_, instant_ps, seed), context_(new VerilatedContext),
      logic_(new Vpaceq_logic(context_.get()))
{
    logic_->clk200 = 0;
    logic_->clk100 = 0;
    logic_->rst_n = 0;
    logic_->rx_data = 0;
    logic_->rx_error = 0;
    logic_->reg_addr = reg::status;
    logic_->reg_wdata = 0;
    logic_->reg_write = 0;
    logic_->eval();
}

Receiver::~Receiver()
{
    logic_->final();
}

unsigned Receiver::word() const { return logic_->word; }
bool Receiver::word_valid() const { return logic_->word_valid; }

// DESERIALISER
void Receiver::push(Decision decision)
{
    const int bit = bits_++ % 8;
    data_ |= unsigned(decision.data) << bit;
    error_ |= unsigned(decision.error) << bit;
    if (bit == 7) {
        cycle(data_, error_);
        data_ = error_ = 0;
    }
}

// CLOCKING
// rx_data and rx_error are set ahead of the clk200 rising edge, as the deserialiser launches
// them on the falling edge. clk100 is evaluated after clk200 because it is a flop output of it.
void Receiver::cycle(unsigned data, unsigned error)
{
    logic_->rx_data = data;
    logic_->rx_error = error;
    latency.byte(cycle_, data);

    logic_->clk200 = 1;
    logic_->eval();
    logic_->clk100 = !logic_->clk100;
    logic_->eval();
    bool word_edge = logic_->clk100;
    logic_->clk200 = 0;
    logic_->eval();

    if (word_edge) {
        if (logic_->word_valid && state() == track) latency.word(cycle_, logic_->word);
        sample_outputs();
        ++word_clock_;
        if (on_word_clock) on_word_clock(*this);
    }
    ++cycle_;
}

void Receiver::sample_outputs()
{
    settings_.eq_code = logic_->eq_code & 0xf;
    settings_.taps = {decode_sign_magnitude(logic_->tap1, 5), decode_sign_magnitude(logic_->tap2, 5),
                      decode_sign_magnitude(logic_->tap3, 5)};
    settings_.thresholds = {
        decode_sign_magnitude(logic_->threshold_data_even, 7), decode_sign_magnitude(logic_->threshold_data_odd, 7),
        decode_sign_magnitude(logic_->threshold_error_even, 7), decode_sign_magnitude(logic_->threshold_error_odd, 7)};
    settings_.cal = logic_->cal;

    if (monitoring_) {
        if (monitor_address_ == reg::status)
            status_ = logic_->reg_rdata;
        else
            level_ = logic_->reg_rdata & 0x7f;
        monitor_address_ = monitor_address_ == reg::status && monitor_level ? reg::level : reg::status;
        logic_->reg_addr = monitor_address_;
    }
    if (tracing) trace.push_back({word_clock_, state(), settings_.eq_code, level_, settings_.taps});
}

// CONTROL
void Receiver::reset(int word_clocks)
{
    logic_->rst_n = 0;
    logic_->eval();
    run(word_clocks);
    logic_->rst_n = 1;
    logic_->eval();

    // The release passes a synchroniser, so registers take writes only a few word clocks later.
    run(4);
}

// The link model's own slicers, whose data decisions are also counted against the sent bits
void Receiver::run(long word_clocks)
{
    for (long i = 0; i < 16 * word_clocks; ++i) {
        Sample sample = link.next(settings_);
        if (!settings_.cal && link.amplitude != 0) {
            ++compared_bits;
            decision_errors += sample.data != sample.sent;
        }
        push({sample.data, sample.error});
    }
}

long Receiver::run_until(const std::function<bool()>& done, long limit_word_clocks)
{
    for (long taken = 0; taken < limit_word_clocks; ++taken) {
        if (done()) return taken;
        run(1);
    }
    return done() ? limit_word_clocks : -1;
}

// A register access holds its inputs for one whole word clock, so a registered read and
// a write both see exactly one clk100 rising edge.
void Receiver::write(int address, unsigned value)
{
    monitoring_ = false;
    logic_->reg_addr = address;
    logic_->reg_wdata = value;
    logic_->reg_write = 1;
    run(1);
    logic_->reg_write = 0;
    logic_->reg_addr = monitor_address_;
    monitoring_ = true;
    run(2);
}

unsigned Receiver::read(int address)
{
    monitoring_ = false;
    logic_->reg_addr = address;
    logic_->eval();
    run(1);
    unsigned value = logic_->reg_rdata;
    logic_->reg_addr = monitor_address_;
    monitoring_ = true;
    run(2);
    return value;
}

}  // namespace paceq
