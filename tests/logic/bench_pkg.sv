`timescale 1ps/1ps

package bench_pkg;

  localparam int  REF_PERIOD = 4000;
  localparam int  ACQUIRE_CYCLES = 24;
  localparam real CODE_MAX = 62.0 + 63.0 / 64.0;

  int errors = 0;

  // CHECKS
  function automatic void check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      $display("ERROR: %0t ps: %s", $time, what);
    end
  endfunction

  function automatic void finish(input string name);
    if (errors == 0)
      $display("PASS %s", name);
    else
      $display("FAIL %s: %0d errors", name, errors);
    $finish;
  endfunction

  // CODES
  function automatic logic [7:0] therm8(input int ones);
    return ones <= 0 ? 8'h00 : 8'hff >> (8 - ones);
  endfunction

  function automatic logic [9:0] therm10(input int ones);
    return ones <= 0 ? 10'h000 : 10'h3ff >> (10 - ones);
  endfunction

  function automatic int count_ones(input logic [62:0] bits);
    int total = 0;
    for (int k = 0; k < 63; k++)
      total += bits[k];
    return total;
  endfunction

  function automatic int expected_error(input int ones_c, input int ones_f, input bit fallback);
    return fallback ? 8 * (ones_c - 4) : 8 * (ones_c - 4) + (ones_f - 5);
  endfunction

  // REFERENCE LOOP FILTER
  function automatic real clamp_code(input real value);
    return value < 0.0 ? 0.0 : (value > CODE_MAX ? CODE_MAX : value);
  endfunction

  // One update of the PI filter in real numbers. The word comes back in 1/64 LSB.
  // gear: 0 acquisition or tracking, 1 saturation gear, 2 and 3 the first and second boosted
  // updates after a fast entry into saturation, 4 the saturation gear while the word crossing's
  // handshake holds. A saturated error must be given as +-32.
  task automatic filter_step(inout real integrator, input int error, input int gain,
                             input bit tracking, input int gear, output int word);
    real gain_real;
    real alpha;
    real beta;
    gain_real  = gain / 256.0;
    case (gear)
      1:       begin alpha = 1.0 / 2.0; beta = 1.0 / 32.0; end
      4:       begin alpha = 1.0 / 2.0; beta = 1.0 / 64.0; end
      2:       begin alpha = 2.0;       beta = 10.0 / 32.0; end
      3:       begin alpha = 1.0;       beta = 10.0 / 32.0; end
      default: begin
        alpha = tracking ? 1.0 / 8.0 : 1.0 / 4.0;
        beta  = tracking ? 1.0 / 256.0 : 1.0 / 32.0;
      end
    endcase
    integrator = clamp_code(integrator + gain_real * beta * error);
    word       = int'($floor(64.0 * clamp_code(gain_real * alpha * error + integrator)));
  endtask

endpackage
