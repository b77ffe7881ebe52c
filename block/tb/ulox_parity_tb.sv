// Parity testbench
module ulox_parity_tb;

  localparam int RANDOM_WORDS = 1000;
  localparam int SHOWN_MISMATCHES = 8;
  localparam time WATCHDOG_NS = 100_000;

  logic [15:0] d;
  logic        parity;

  int unsigned seed;
  int unsigned state;
  int          checks;
  int          mismatches;

  ulox_parity dut (
      .d(d),
      .parity(parity)
  );

  // Count the ones bit by bit, so the model shares no operator with the RTL
  function automatic logic model_parity(input logic [15:0] word);
    logic result;
    result = 1'b0;
    for (int i = 0; i < 16; i++)
      if (word[i]) result = !result;
    return result;
  endfunction

  // Step a 32-bit xorshift, so every simulator draws the same words from a seed
  function automatic int unsigned next_random(input int unsigned value);
    value = value ^ (value << 13);
    value = value ^ (value >> 17);
    value = value ^ (value << 5);
    return value;
  endfunction

  // Apply one word and compare after the output settles
  task automatic check(input logic [15:0] word);
    logic expected;
    d = word;
    #1;
    expected = model_parity(word);
    checks++;
    if (parity !== expected) begin
      mismatches++;
      if (mismatches <= SHOWN_MISMATCHES)
        $display("mismatch: d=%h parity=%b expected=%b", word, parity, expected);
    end
  endtask

  task automatic report(input string phase);
    $display("%s done: %0d checks, %0d mismatches", phase, checks, mismatches);
  endtask

  // Flip each bit of a fixed word in turn
  task automatic flip_bits(input logic [15:0] word);
    check(word);
    for (int i = 0; i < 16; i++) check(word ^ (16'h0001 << i));
  endtask

  initial begin
    checks = 0;
    mismatches = 0;
    d = 16'h0000;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    $display("ulox_parity_tb: seed %0d, %0d random words", seed, RANDOM_WORDS);

    // Walk a one, then a zero, across the word
    check(16'h0000);
    for (int i = 0; i < 16; i++) check(16'h0001 << i);
    report("walking ones");
    check(16'hFFFF);
    for (int i = 0; i < 16; i++) check(~(16'h0001 << i));
    report("walking zeros");

    // Flip single bits of fixed words of even and odd parity
    flip_bits(16'h0000);
    flip_bits(16'hFFFF);
    flip_bits(16'hA5C3);
    flip_bits(16'h7B3D);
    report("single-bit flips");

    // Draw random words from the seed
    // A zero state would stick at zero, so seed 0 starts from a fixed nonzero value.
    state = (seed == 0) ? 32'h2545_F491 : seed;
    for (int n = 0; n < RANDOM_WORDS; n++) begin
      state = next_random(state);
      check(state[31:16] ^ state[15:0]);
    end
    report("random words");

    if (mismatches == 0) $display("BENCH PASS");
    else $display("BENCH FAIL: %0d mismatches in %0d checks", mismatches, checks);
    $finish;
  end

  // Stop a run that does not end
  initial begin
    #WATCHDOG_NS;
    $display("BENCH FAIL: watchdog at %0d ns after %0d checks", $time, checks);
    $finish;
  end

endmodule
