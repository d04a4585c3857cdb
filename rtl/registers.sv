// Register block of the training logic on the word clock.
module registers (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [5:0]        reg_addr,
  input  logic [15:0]       reg_wdata,
  input  logic              reg_write,
  output logic [15:0]       reg_rdata,

  // CONTROL
  output logic              enable,
  output logic              restart,
  output logic              freeze,
  output logic [15:0]       cal_timeout,
  output logic [15:0]       cal_settle,
  output logic [15:0]       code_settle,
  output logic [15:0]       adapt_words,
  output logic [7:0]        majority_words,
  output logic [15:0]       min_ones,
  output logic [6:0]        min_level,
  output logic [4:0]        tap1_bound,
  output logic [15:0]       retry_wait,
  output logic [7:0]        cal_step_words,
  output logic [15:0]       lock_timeout,

  // STATUS
  input  logic [3:0]        state,
  input  logic              cal_fail,
  input  logic              no_code,
  input  logic              none_eligible,
  input  logic              prbs_lock,
  input  logic              timeout,
  input  logic              trim_end,
  input  logic              shut_eye,
  input  logic              full_scale_tracking,
  input  logic              sweep_restarted,
  input  logic [15:0]       eligible,
  input  logic [15:0]       full_scale,
  input  logic [3:0]        kept_code,
  input  logic [15:0]       error_count,
  input  logic [6:0]        level,
  input  logic [5:0]        tap1,           // sign and magnitude from here on
  input  logic [5:0]        tap2,
  input  logic [5:0]        tap3,
  input  logic [7:0]        trim_data_even,
  input  logic [7:0]        trim_data_odd,
  input  logic [7:0]        trim_error_even,
  input  logic [7:0]        trim_error_odd,
  input  logic [15:0][6:0]  record_level,
  input  logic [15:0][5:0]  record_tap1,    // sign and magnitude
  input  logic [15:0][5:0]  record_tap2,
  input  logic [15:0][5:0]  record_tap3
);

  localparam logic [5:0] CONTROL        = 6'h00;
  localparam logic [5:0] STATUS         = 6'h01;
  localparam logic [5:0] ELIGIBLE       = 6'h02;
  localparam logic [5:0] FULL_SCALE     = 6'h03;
  localparam logic [5:0] KEPT_CODE      = 6'h04;
  localparam logic [5:0] ERROR_COUNT    = 6'h05;
  localparam logic [5:0] LEVEL          = 6'h06;
  localparam logic [5:0] TAPS12         = 6'h07;
  localparam logic [5:0] TAP3           = 6'h08;
  localparam logic [5:0] TRIM_DATA      = 6'h09;
  localparam logic [5:0] TRIM_ERROR     = 6'h0a;
  localparam logic [5:0] CAL_TIMEOUT    = 6'h0b;
  localparam logic [5:0] CAL_SETTLE     = 6'h0c;
  localparam logic [5:0] CODE_SETTLE    = 6'h0d;
  localparam logic [5:0] ADAPT_WORDS    = 6'h0e;
  localparam logic [5:0] MAJORITY_WORDS = 6'h0f;
  localparam logic [5:0] MIN_ONES       = 6'h10;
  localparam logic [5:0] MIN_LEVEL      = 6'h11;
  localparam logic [5:0] TAP1_BOUND     = 6'h12;
  localparam logic [5:0] RETRY_WAIT     = 6'h13;
  localparam logic [5:0] CAL_STEP_WORDS = 6'h14;
  localparam logic [5:0] LOCK_TIMEOUT   = 6'h15;

  // WRITE CHECK
  logic accepted;
  logic write_refused;

  always_comb begin
    case (reg_addr)
      CONTROL:        accepted = reg_wdata[15:3] == '0;
      CAL_TIMEOUT:    accepted = reg_wdata != '0;
      CAL_SETTLE:     accepted = 1'b1;
      CODE_SETTLE:    accepted = 1'b1;
      ADAPT_WORDS:    accepted = reg_wdata != '0;
      MAJORITY_WORDS: accepted = reg_wdata[15:8] == '0 && reg_wdata[7:0] != '0;
      MIN_ONES:       accepted = 1'b1;
      MIN_LEVEL:      accepted = reg_wdata[15:7] == '0;
      TAP1_BOUND:     accepted = reg_wdata[15:5] == '0;
      RETRY_WAIT:     accepted = 1'b1;
      CAL_STEP_WORDS: accepted = reg_wdata[15:8] == '0 && reg_wdata[7:0] != '0;
      LOCK_TIMEOUT:   accepted = reg_wdata != '0;
      default:        accepted = 1'b0;
    endcase
  end

  // WRITABLE REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b1;
      restart        <= 1'b0;
      freeze         <= 1'b0;
      cal_timeout    <= 16'd1024;
      cal_settle     <= 16'd16;
      code_settle    <= 16'd8;
      adapt_words    <= 16'd1024;
      majority_words <= 8'd4;
      min_ones       <= 16'd256;
      min_level      <= 7'd8;
      tap1_bound     <= 5'd31;
      retry_wait     <= 16'd1024;
      cal_step_words <= 8'd2;
      lock_timeout   <= 16'd256;
      write_refused  <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (reg_write && !accepted) write_refused <= 1'b1;
      if (reg_write && accepted) begin
        case (reg_addr)
          CONTROL: begin
            enable        <= reg_wdata[0];
            restart       <= reg_wdata[1];
            freeze        <= reg_wdata[2];
            write_refused <= 1'b0;
          end
          CAL_TIMEOUT:    cal_timeout    <= reg_wdata;
          CAL_SETTLE:     cal_settle     <= reg_wdata;
          CODE_SETTLE:    code_settle    <= reg_wdata;
          ADAPT_WORDS:    adapt_words    <= reg_wdata;
          MAJORITY_WORDS: majority_words <= reg_wdata[7:0];
          MIN_ONES:       min_ones       <= reg_wdata;
          MIN_LEVEL:      min_level      <= reg_wdata[6:0];
          TAP1_BOUND:     tap1_bound     <= reg_wdata[4:0];
          RETRY_WAIT:     retry_wait     <= reg_wdata;
          CAL_STEP_WORDS: cal_step_words <= reg_wdata[7:0];
          LOCK_TIMEOUT:   lock_timeout   <= reg_wdata;
          default:        ;
        endcase
      end
    end
  end

  // CODE RECORDS
  // A record is read through a one-hot decode of reg_addr and an AND-OR tree,
  // which is shallower than a tree of 4:1 muxes and meets the read's
  // combinational budget from reg_addr to reg_rdata.
  logic [15:0]       record_hit;
  logic [15:0][15:0] record_words;  // 0x20 + n, each zero unless hit
  logic [15:0][15:0] taps_words;    // 0x30 + n
  logic [15:0]       record_word;
  logic [15:0]       taps_word;

  for (genvar n = 0; n < 16; n++) begin : records
    assign record_hit[n]   = reg_addr[3:0] == 4'(n);
    assign record_words[n] = {16{record_hit[n]}}
                           & {full_scale[n], eligible[n], record_tap1[n], 1'b0, record_level[n]};
    assign taps_words[n]   = {16{record_hit[n]}} & {2'b00, record_tap3[n], 2'b00, record_tap2[n]};
  end

  always_comb begin
    record_word = '0;
    taps_word   = '0;
    for (int n = 0; n < 16; n++) begin
      record_word = record_word | record_words[n];
      taps_word   = taps_word | taps_words[n];
    end
  end

  // READ
  // The read is combinational on reg_addr, so reg_rdata is valid in the same word clock.
  always_comb begin
    reg_rdata = '0;
    case (reg_addr[5:4])
      2'b10: reg_rdata = record_word;
      2'b11: reg_rdata = taps_word;
      default:
        case (reg_addr)
          CONTROL:        reg_rdata = {13'd0, freeze, 1'b0, enable};
          STATUS:         reg_rdata = {2'd0, sweep_restarted, full_scale_tracking, shut_eye, write_refused,
                                       trim_end, timeout, prbs_lock, none_eligible, no_code, cal_fail, state};
          ELIGIBLE:       reg_rdata = eligible;
          FULL_SCALE:     reg_rdata = full_scale;
          KEPT_CODE:      reg_rdata = {12'd0, kept_code};
          ERROR_COUNT:    reg_rdata = error_count;
          LEVEL:          reg_rdata = {9'd0, level};
          TAPS12:         reg_rdata = {2'b00, tap2, 2'b00, tap1};
          TAP3:           reg_rdata = {10'd0, tap3};
          TRIM_DATA:      reg_rdata = {trim_data_odd, trim_data_even};
          TRIM_ERROR:     reg_rdata = {trim_error_odd, trim_error_even};
          CAL_TIMEOUT:    reg_rdata = cal_timeout;
          CAL_SETTLE:     reg_rdata = cal_settle;
          CODE_SETTLE:    reg_rdata = code_settle;
          ADAPT_WORDS:    reg_rdata = adapt_words;
          MAJORITY_WORDS: reg_rdata = {8'd0, majority_words};
          MIN_ONES:       reg_rdata = min_ones;
          MIN_LEVEL:      reg_rdata = {9'd0, min_level};
          TAP1_BOUND:     reg_rdata = {11'd0, tap1_bound};
          RETRY_WAIT:     reg_rdata = retry_wait;
          CAL_STEP_WORDS: reg_rdata = {8'd0, cal_step_words};
          LOCK_TIMEOUT:   reg_rdata = lock_timeout;
          default:        reg_rdata = '0;
        endcase
    endcase
  end

endmodule
