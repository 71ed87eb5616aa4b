// Reset testbench of the column sequencer: outputs must be known from rst_n low.

`timescale 1ns / 1ps

module reset_tb;

  localparam int PERIOD = 200;                  // ns, 5 MHz
  localparam int CASES = 4;
  localparam int OUTPUTS = 13;

  // CASES
  // Each case has its own sequencer, stopped clock level and read_req level.
  localparam logic [CASES-1:0] STOP_HIGH = 4'b1100;
  localparam logic [CASES-1:0] READ_HIGH = 4'b1010;

  logic [CASES-1:0] clk = STOP_HIGH;             // set before time zero, no edge
  logic [CASES-1:0] rst_n, read_req, dec;
  logic [CASES-1:0] s1, s2, s3, lclk, cmsel, half, cal_done;
  logic [5:0]       u[CASES];
  bit               clock_on;

  for (genvar k = 0; k < CASES; k++) begin : column
    reeva_ctrl dut (
        .clk     (clk[k]),
        .rst_n   (rst_n[k]),
        .col_rst (1'b0),
        .read_req(read_req[k]),
        .dec     (dec[k]),
        .s1      (s1[k]),
        .s2      (s2[k]),
        .s3      (s3[k]),
        .lclk    (lclk[k]),
        .cmsel   (cmsel[k]),
        .u       (u[k]),
        .half    (half[k]),
        .cal_done(cal_done[k])
    );

    // the latch answers alternately high and low
    always @(posedge lclk[k]) #1 dec[k] = ~dec[k];
  end

  always begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
  end

  // SAMPLING
  // Every output of every case is sampled each nanosecond, between the inputs'
  // changes, and 1 ps after each falling edge of rst_n.
  int unknown_outputs;
  int unknown_by_output[CASES][OUTPUTS];
  realtime first_unknown[CASES][OUTPUTS];
  string output_names[OUTPUTS] = '{"s1", "s2", "s3", "lclk", "cmsel", "u[5]", "u[4]", "u[3]",
                                   "u[2]", "u[1]", "u[0]", "half", "cal_done"};

  function automatic void sample();
    for (int k = 0; k < CASES; k++) begin
      logic [OUTPUTS-1:0] word;
      word = {s1[k], s2[k], s3[k], lclk[k], cmsel[k], u[k], half[k], cal_done[k]};
      for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
        if (word[OUTPUTS-1-bit_index] !== 1'b0 && word[OUTPUTS-1-bit_index] !== 1'b1) begin
          if (unknown_by_output[k][bit_index] == 0) first_unknown[k][bit_index] = $realtime;
          unknown_by_output[k][bit_index]++;
          unknown_outputs++;
        end
    end
  endfunction

  initial begin
    #0.5;
    forever begin
      sample();
      #1;
    end
  end

  always @(negedge rst_n[0], negedge rst_n[1], negedge rst_n[2], negedge rst_n[3]) #0.001 sample();

  // STIMULUS
  // Inputs change 50 ns after a rising edge, away from both clock edges.
  task automatic clocks(int count);
    repeat (count) @(posedge clk[0]);
    #50;
  endtask

  // Stop every clock at its case's level, half a period after the next rising edge.
  task automatic stop_clocks();
    @(posedge clk[0]);
    #(PERIOD / 4);
    clock_on = 1'b0;
    #(PERIOD / 4 + 1);
    clk = STOP_HIGH;
    #(PERIOD / 2 - 1);
  endtask

  task automatic start_clocks();
    clk = '0;
    #1 clock_on = 1'b1;
    #(PERIOD / 2 - 1);
    clocks(1);
  endtask

  initial begin
    // from time zero with the clock stopped
    read_req = READ_HIGH;
    dec = '0;
    rst_n = '0;
    #1000;
    read_req = ~READ_HIGH;
    #1000;
    read_req = READ_HIGH;
    #1000;

    // the clock runs under reset, then a calibration
    start_clocks();
    clocks(12);
    read_req = '0;
    clocks(4);
    rst_n = '1;
    clocks(62);

    // after the calibration, with the clock stopped
    stop_clocks();
    read_req = READ_HIGH;
    #1000;
    rst_n = '0;
    #1000;
    read_req = ~READ_HIGH;
    #1000;
    read_req = READ_HIGH;
    #1000;

    // the clock runs again under reset
    start_clocks();
    clocks(12);

    // with the clock running, in the search and in a read after calibration
    read_req = '0;
    rst_n = '1;
    clocks(20);
    read_req = READ_HIGH;
    rst_n = '0;
    clocks(12);
    read_req = '0;
    rst_n = '1;
    clocks(62);
    read_req = '1;
    clocks(10);
    read_req = READ_HIGH;
    rst_n = '0;
    clocks(12);

    for (int k = 0; k < CASES; k++)
      for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
        if (unknown_by_output[k][bit_index] != 0)
          $display("unknown: %s in the case with the clock stopped %s and read_req %s, %0d samples from %0.3f ns",
                   output_names[bit_index], STOP_HIGH[k] ? "high" : "low",
                   READ_HIGH[k] ? "high" : "low", unknown_by_output[k][bit_index],
                   first_unknown[k][bit_index]);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
