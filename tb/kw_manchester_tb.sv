`timescale 1ns/1ns

module kw_manchester_tb;

  localparam longint CHIP = 125_000;
  localparam int BURSTS = 300;
  localparam int SHORTEST = 2;
  localparam int LONGEST = 40;

  // skew plus twice the jitter is the most that any edge-to-edge interval
  // moves, and 55 us stays 4.5 us inside the 59.5 us that the decoder
  // tolerates, so every bit error is the decoder's and not the stimulus's
  localparam longint SPREAD = 55_000;
  localparam longint SKEW_LIMIT = 45_000;

  // the decoder can stay busy for 316 us (hold, edge window and synchroniser)
  // after a transition it took, so a glitch or burst nearer than that would
  // rightly be read as one more mid-bit transition
  localparam longint SETTLE = 400_000;

  // glitch widths from 180 to 320 us are left out, because a lone pulse of
  // about a bit is the lock bit followed by a 0, which must be delivered
  localparam longint SHORT_GLITCH = 3_000;
  localparam longint MEDIUM_GLITCH = 180_000;
  localparam longint LONG_GLITCH = 320_000;
  localparam longint LONGEST_GLITCH = 1_000_000;

  // delivery delay after the mid-bit transition
  localparam longint LATENCY_MIN = 2_000;
  localparam longint LATENCY_MAX = 5_000;
  localparam longint TIME_LIMIT = 64'd6_000_000_000;
  localparam int SHOWN = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic wake = 1'b0;
  logic data;
  logic valid;

  kw_manchester decoder (
    .clk(clk),
    .rst_n(rst_n),
    .wake(wake),
    .data(data),
    .valid(valid)
  );

  always #500 clk = ~clk;

  // tallies
  int failures = 0;
  int bursts = 0;
  int bits = 0;
  int glitches = 0;
  int resets = 0;
  int unchecked = 0;
  int unsigned seed = 1;
  string place = "initial reset";

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL at %0.3f us, %s: %s", $time / 1000.0, place, message);
    if (failures == SHOWN)
      $display("more failures are counted but not shown");
  endtask

  // random draws

  function automatic longint uniform(input longint low, input longint high);
    return low + longint'($urandom_range(0, int'(high - low)));
  endfunction

  function automatic longint jitter_draw(input longint jitter);
    case ($urandom_range(0, 3))
      0: return -jitter;
      1: return jitter;
      default: return uniform(-jitter, jitter);
    endcase
  endfunction

  // reference model

  // a bit is the pair of chips that straddles its own mid-bit transition
  // (01 is 1, 10 is 0), the first bit of a burst only locks the decoder, and
  // every other bit is due once, shortly after its mid-bit transition
  longint due_time[$];
  logic due_bit[$];
  int due_burst[$];
  longint ignore_from = 0;
  longint ignore_until = 0;
  bit checking = 1'b0;

  logic chips [0:2*LONGEST-1];
  longint moment [0:2*LONGEST];

  task automatic expect_burst(input int length, input int index);
    for (int k = 1; k < length; k++) begin
      if (chips[2*k] === chips[2*k+1])
        fail($sformatf("bit %0d of burst %0d has no mid-bit transition", k, index));
      else begin
        due_time.push_back(moment[2*k+1]);
        due_bit.push_back(chips[2*k+1]);
        due_burst.push_back(index);
      end
    end
  endtask

  // checker
  always @(posedge clk) begin
    if (checking) begin
      while (due_time.size() > 0 && $time > due_time[0] + LATENCY_MAX) begin
        fail($sformatf("the bit of burst %0d due after the transition at %0.3f us never came",
                       due_burst[0], due_time[0] / 1000.0));
        void'(due_time.pop_front());
        void'(due_bit.pop_front());
        void'(due_burst.pop_front());
      end

      if (valid !== 1'b0) begin
        if (valid !== 1'b1)
          fail("valid is unknown");
        else if (rst_n !== 1'b1)
          fail("valid while reset is asserted");
        else if ($time >= ignore_from && $time < ignore_until)
          unchecked++;
        else if (due_time.size() > 0 && $time >= due_time[0] + LATENCY_MIN) begin
          if (data !== due_bit[0])
            fail($sformatf("data %b where burst %0d sent %b", data, due_burst[0], due_bit[0]));
          bits++;
          void'(due_time.pop_front());
          void'(due_bit.pop_front());
          void'(due_burst.pop_front());
        end else
          fail("valid with no bit due");
      end
    end
  end

  // stimulus

  task automatic glitch(inout longint quiet_from, input int index);
    longint rise;
    longint width;

    rise = quiet_from + uniform(0, 1_000_000);
    case ($urandom_range(0, 2))
      0: width = uniform(10, SHORT_GLITCH);
      1: width = uniform(SHORT_GLITCH, MEDIUM_GLITCH);
      default: width = uniform(LONG_GLITCH, LONGEST_GLITCH);
    endcase

    #(rise - $time) wake <= 1'b1;
    place = $sformatf("glitch of %0d ns before burst %0d", width, index);
    #(width) wake <= 1'b0;
    glitches++;
    quiet_from = $time + SETTLE;
    #(SETTLE) place = $sformatf("idle before burst %0d", index);
  endtask

  task automatic burst(inout longint quiet_from, input int index, input bit cut);
    logic pattern [0:LONGEST-1];
    int length;
    int style;
    longint start;
    longint skew;
    longint jitter;
    longint last;
    longint reset_at;
    longint reset_width;
    logic level;
    logic previous;

    // bits, with the lock bit first
    length = $urandom_range(SHORTEST, LONGEST);
    style = $urandom_range(0, 7);
    pattern[0] = 1'b1;
    for (int k = 1; k < length; k++) begin
      case (style)
        0: pattern[k] = 1'b1;
        1: pattern[k] = 1'b0;
        2: pattern[k] = k[0];
        default: pattern[k] = $urandom_range(0, 1);
      endcase
    end
    for (int k = 0; k < length; k++) begin
      chips[2*k] = ~pattern[k];
      chips[2*k+1] = pattern[k];
    end

    // skew on the falling edges, jitter on every edge
    if ($urandom_range(0, 7) == 0) begin
      skew = $urandom_range(0, 1) ? SPREAD : -SPREAD;
      jitter = 0;
    end else begin
      skew = uniform(-SKEW_LIMIT, SKEW_LIMIT);
      jitter = (SPREAD - (skew < 0 ? -skew : skew)) / 2;
      if ($urandom_range(0, 1) == 0)
        jitter = uniform(0, jitter);
    end

    start = quiet_from + uniform(0, 1_500_000);
    previous = 1'b0;
    for (int i = 0; i <= 2 * length; i++) begin
      level = (i < 2 * length) ? chips[i] : 1'b0;
      moment[i] = 0;
      if (level !== previous) begin
        moment[i] = start + i * CHIP + (level ? 0 : skew) + jitter_draw(jitter);
        last = moment[i];
      end
      previous = level;
    end

    if (cut) begin
      reset_at = uniform(moment[1], last);
      if ($urandom_range(0, 1) == 0)
        reset_width = uniform(20, 5_000);
      else
        reset_width = uniform(5_000, 600_000);
      ignore_from = start;
      ignore_until = (reset_at + reset_width > last ? reset_at + reset_width : last) + SETTLE;
      resets++;
    end else
      expect_burst(length, index);

    fork
      begin
        previous = 1'b0;
        for (int i = 1; i <= 2 * length; i++) begin
          level = (i < 2 * length) ? chips[i] : 1'b0;
          if (level !== previous) begin
            #(moment[i] - $time) wake <= level;
            if (i == 1)
              place = $sformatf("burst %0d", index);
          end
          previous = level;
        end
      end
      if (cut) begin
        #(reset_at - $time) rst_n <= 1'b0;
        #(reset_width) rst_n <= 1'b1;
      end
    join

    bursts++;
    place = $sformatf("after burst %0d", index);
    quiet_from = (cut ? ignore_until : last + SETTLE);
  endtask

  initial begin : stimulus
    int unsigned state;
    longint quiet_from;

    void'($value$plusargs("seed=%d", seed));
    state = seed;
    void'($urandom(state));

    rst_n = 1'b0;
    #2300 rst_n <= 1'b1;
    #1 checking = 1'b1;
    quiet_from = $time;

    for (int index = 0; index < BURSTS; index++) begin
      if ($urandom_range(0, 1) == 0)
        glitch(quiet_from, index);
      burst(quiet_from, index, index % 16 == 7);
    end

    #(quiet_from - $time + 1_000_000);
    place = "end";
    if (due_time.size() != 0)
      fail($sformatf("%0d bits still due", due_time.size()));
    if (bits == 0 || glitches == 0 || resets == 0)
      fail("a class of check never ran");

    $display("%0d valid strobes inside bursts cut by reset were not checked", unchecked);
    $display("kw_manchester_tb summary: failures = %0d bursts = %0d bits = %0d glitches = %0d resets = %0d seed = %0d",
             failures, bursts, bits, glitches, resets, seed);
    $finish;
  end

  // a stimulus that never ends must not pass as a clean run
  initial begin
    #(TIME_LIMIT);
    $fatal(1, "kw_manchester_tb stopped at the simulated time limit of %0d ns", TIME_LIMIT);
  end

endmodule
