`timescale 1ps / 1ps

// behavioural stand-in for the slicers, decoders and demultiplexers, for the smoke test only
module smoke_frontend #(
  parameter int Seed = 7
) (
  input  logic             clk250_i,
  input  logic [3:0]       ctle_code_i,
  input  logic             short_en_i,
  input  logic [7:0][14:0] seg_i,
  input  logic [7:0][4:0]  bin_i,
  output logic [7:0][8:0]  code_o,
  output logic [7:0]       data_e_o,
  output logic [7:0]       data_o_o,
  output logic             err_e_o,
  output logic             err_o_o
);

  // channel model in DAC codes: outer level and post-cursor against CTLE code, noise, and the
  // DAC's cubic term
  real offset [8];
  real outer_level;
  real post_per_code;
  real level_per_code;
  real noise_rms;
  real cubic;
  int  best_code;
  bit  sending;
  bit  flip_next;
  bit  prbs15;

  int  seed;
  logic [14:0] prbs;
  real previous;
  int  broken_lines;

  initial begin
    for (int ch = 0; ch < 8; ch++) offset[ch] = 0.0;
    outer_level   = 150.0;
    post_per_code = 0.04;
    level_per_code = 8.0;
    noise_rms     = 1.0;
    cubic         = -2.68e-7;
    best_code     = 10;
    sending       = 1'b1;
    flip_next     = 1'b0;
    prbs15        = 1'b0;
    seed          = Seed;
    prbs          = 15'h7fff;
    previous      = 0.0;
    broken_lines  = 0;
    data_e_o      = '0;
    data_o_o      = '0;
    err_e_o       = 1'b0;
    err_o_o       = 1'b0;
  end

  function automatic logic next_bit();
    logic b;
    b    = prbs15 ? prbs[14] ^ prbs[13] : prbs[6] ^ prbs[5];
    prbs = {prbs[13:0], b};
    return b;
  endfunction

  function automatic real level_of(logic msb, logic lsb);
    case ({msb, lsb})
      2'b00:   return -3.0;
      2'b01:   return -1.0;
      2'b11:   return 1.0;
      default: return 3.0;
    endcase
  endfunction

  // units steered to idacp: 32 a segment and the binary units
  // counted bit by bit because $countones miscounts a slice of a packed array in Icarus 13
  function automatic int units(logic [14:0] segments, logic [4:0] binary);
    int total;
    total = int'(binary);
    for (int k = 0; k < 15; k++) total += segments[k] ? 32 : 0;
    return total;
  endfunction

  function automatic bit thermometer(logic [14:0] segments);
    return (segments & (segments + 15'd1)) == '0;
  endfunction

  always_comb begin
    for (int ch = 0; ch < 8; ch++) code_o[ch] = 9'(units(seg_i[ch], bin_i[ch]) - 256);
  end

  // segment lines that are not a thermometer, counted once a clk250 period
  always @(posedge clk250_i) begin
    #1;
    for (int ch = 0; ch < 8; ch++) begin
      if (!$isunknown(seg_i[ch]) && !thermometer(seg_i[ch])) broken_lines++;
    end
  end

  function automatic real threshold(logic [8:0] code);
    real k;
    k = $itor($signed(code));
    return k * (1.0 + cubic * k * k) + 0.5;
  endfunction

  function automatic logic decide(real value, int ch, logic [8:0] code);
    real noise;
    noise = $dist_normal(seed, 0, 1000) / 1000.0 * noise_rms;
    return value + offset[ch] + noise > threshold(code);
  endfunction

  // one symbol: its value at the slicers and the decisions of one phase
  task automatic symbol(input int phase, output logic [1:0] bits, output logic err);
    logic lsb, msb, hi, mid, lo;
    real  now, cursor, post, value;
    int   base;
    lsb = next_bit();
    msb = next_bit();
    now = sending ? level_of(msb, lsb) : 0.0;
    cursor = (outer_level + level_per_code * (int'(ctle_code_i) - best_code)) / 3.0;
    post = post_per_code * (int'(ctle_code_i) - best_code) * cursor;
    value = short_en_i ? 0.0 : now * cursor + post * previous;
    previous = now;
    base = 4 * phase;
    hi  = decide(value, base, code_o[base]);
    mid = decide(value, base + 1, code_o[base + 1]);
    lo  = decide(value, base + 2, code_o[base + 2]);
    err = decide(value, base + 3, code_o[base + 3]);
    bits = {mid, lo ^ hi};
    if (flip_next) begin
      bits[0]   = ~bits[0];
      flip_next = 1'b0;
    end
  endtask

  // one load of four symbols a phase, even symbol of each pair first
  always @(posedge clk250_i) begin
    logic [7:0] even, odd;
    logic [1:0] bits;
    logic err_even, err_odd;
    #1;
    for (int j = 0; j < 4; j++) begin
      symbol(0, bits, err_even);
      even[2*j +: 2] = bits;
      symbol(1, bits, err_odd);
      odd[2*j +: 2] = bits;
    end
    data_e_o = even;
    data_o_o = odd;
    err_e_o  = err_even;
    err_o_o  = err_odd;
  end

endmodule
