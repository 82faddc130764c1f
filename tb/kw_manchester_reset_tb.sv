`timescale 1ns/1ns

module kw_manchester_reset_tb;

  localparam longint CHIP = 125_000;
  localparam longint TIME_LIMIT = 500_000_000;
  localparam int SHOWN = 20;

  logic clk = 1'b0;
  bit running = 1'b1;
  logic rst_n;
  logic wake;
  logic data;
  logic valid;

  kw_manchester decoder (
    .clk(clk),
    .rst_n(rst_n),
    .wake(wake),
    .data(data),
    .valid(valid)
  );

  always #500 if (running) clk = ~clk;

  // unknown outputs
  int unknowns = 0;
  int checks = 0;
  int resets = 0;
  bit armed = 1'b0;
  int unsigned seed = 1;
  string place = "power-up";

  task automatic check(input string moment);
    checks++;
    if ($isunknown(data)) begin
      unknowns++;
      if (unknowns <= SHOWN)
        $display("UNKNOWN at %0.3f us, %s, %s: data is %b", $time / 1000.0, place, moment, data);
    end
    if ($isunknown(valid)) begin
      unknowns++;
      if (unknowns <= SHOWN)
        $display("UNKNOWN at %0.3f us, %s, %s: valid is %b", $time / 1000.0, place, moment, valid);
    end
  endtask

  always @(posedge clk or negedge clk)
    if (armed)
      check("clock edge");

  // the reset is asynchronous, so the outputs must be known without a clock
  always @(negedge rst_n) begin
    armed = 1'b1;
    resets++;
    #1 check("just after reset assertion");
  end

  always @(posedge rst_n)
    #1 check("just after reset release");

  // random draws

  function automatic longint uniform(input longint low, input longint high);
    return low + longint'($urandom_range(0, int'(high - low)));
  endfunction

  // clean activity

  task automatic manchester(input int length);
    logic level;
    logic value;
    logic chip;
    level = wake;
    for (int k = 0; k < length; k++) begin
      value = (k == 0) ? 1'b1 : logic'($urandom_range(0, 1));
      for (int half = 0; half < 2; half++) begin
        chip = half ? value : ~value;
        if (chip !== level) begin
          wake <= chip;
          level = chip;
        end
        #(CHIP + uniform(-20_000, 20_000));
      end
    end
    wake <= 1'b0;
  endtask

  task automatic scramble(input longint duration);
    longint stop;
    stop = $time + duration;
    while ($time < stop) begin
      case ($urandom_range(0, 2))
        0: #(uniform(10, 2_000));
        1: #(uniform(2_000, 200_000));
        default: #(uniform(200_000, 400_000));
      endcase
      wake <= ~wake;
    end
    wake <= 1'b0;
  endtask

  task automatic activity();
    manchester($urandom_range(2, 12));
    #(uniform(350_000, 600_000));
    scramble(3_000_000);
    #(uniform(350_000, 600_000));
  endtask

  initial begin : stimulus
    int unsigned state;
    longint reset_at;
    longint hold;

    void'($value$plusargs("seed=%d", seed));
    state = seed;
    void'($urandom(state));

    // power-up with wake unknown, then reset while it still is
    place = "power-up with wake unknown";
    rst_n = 1'bx;
    wake = 1'bx;
    #20_300 rst_n = 1'b0;
    #3_000 wake = 1'b0;
    #5_000 rst_n = 1'b1;
    place = "activity after power-up reset";
    activity();

    // wake floating before reset, released while wake is high
    armed = 1'b0;
    place = "wake floating";
    wake = 1'bz;
    #200_000 rst_n = 1'b0;
    place = "reset with wake floating";
    #2_000 wake = 1'b1;
    #4_000 rst_n = 1'b1;
    place = "activity after reset with wake floating";
    #30_000 wake = 1'b0;
    activity();

    // wake unknown for a while in operation, then reset on a clock edge
    armed = 1'b0;
    place = "wake unknown in operation";
    wake = 1'bx;
    #300_000;
    @(posedge clk) rst_n = 1'b0;
    place = "reset on a clock edge";
    wake = 1'b0;
    #3_000;
    @(posedge clk) rst_n = 1'b1;
    place = "activity after reset released on a clock edge";
    activity();

    // clock stopped around the reset
    @(negedge clk) running = 1'b0;
    place = "clock stopped";
    wake = 1'bx;
    #10_000 rst_n = 1'b0;
    #2_000 wake = 1'b0;
    #100 check("reset with the clock stopped");
    #5_000 rst_n = 1'b1;
    #2_000 check("reset released with the clock stopped");
    running = 1'b1;
    place = "activity after reset with the clock stopped";
    activity();

    // resets at random moments of clean activity
    for (int index = 0; index < 40; index++) begin
      place = $sformatf("random reset %0d", index);
      reset_at = $time + uniform(0, 2_000_000);
      case ($urandom_range(0, 2))
        0: hold = uniform(1, 900);
        1: hold = uniform(900, 10_000);
        default: hold = uniform(10_000, 400_000);
      endcase
      fork
        begin
          if ($urandom_range(0, 1))
            manchester($urandom_range(2, 12));
          else
            scramble(2_500_000);
        end
        begin
          #(reset_at - $time) rst_n <= 1'b0;
          #(hold) rst_n <= 1'b1;
        end
      join
      #(uniform(350_000, 600_000));
    end

    place = "end";
    if (checks == 0 || resets == 0) begin
      $display("no output was checked");
      unknowns++;
    end
    $display("kw_manchester_reset_tb summary: reset_unknowns = %0d checks = %0d resets = %0d seed = %0d",
             unknowns, checks, resets, seed);
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "kw_manchester_reset_tb stopped at the simulated time limit of %0d ns", TIME_LIMIT);
  end

endmodule
