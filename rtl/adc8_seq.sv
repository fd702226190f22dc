// Phase sequencer of the adc8 cyclic current-mode converter.

`timescale 1ns / 1ps

module adc8_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,         // comparator: 1 when the cells sink more than I_ref
    output logic       in_on,
    output logic       ref_on,
    output logic       ped_on,
    output logic       h_on,
    output logic       a_on,
    output logic       b_on,
    output logic       h_smp,
    output logic       a_smp,
    output logic       b_smp,
    output logic       cmp_on,
    output logic       cmp_rst,
    output logic       cmp_strobe,
    output logic [7:0] dout,
    output logic       sout,
    output logic       done,
    output logic       sample,
    output logic       start
);

  localparam logic [5:0] LAST = 6'd39;  // ten bit cycles of four phases

  // PHASE COUNTER
  logic       running;
  logic [5:0] count;
  logic       running_next;
  logic [5:0] count_next;

  always_comb begin
    running_next = running;
    count_next   = count;
    if (running) begin
      if (count == LAST) begin
        count_next   = '0;
        running_next = en;
      end else begin
        count_next = count + 6'd1;
      end
    end else if (en) begin
      running_next = 1'b1;
      count_next   = '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      count   <= '0;
    end else begin
      running <= running_next;
      count   <= count_next;
    end
  end

  // PHASE DECODE
  // Decoded from the next state, so every switch register takes its new
  // value at the rising edge that starts the phase.
  logic [3:0] cycle;
  logic [1:0] phase;
  logic       in_bit;
  logic       odd_bit;
  logic       p1, p2, p3, p4;

  // Continuous assignments, because Icarus does not fully support constant
  // selects inside always_comb.
  assign cycle   = 4'(count_next >> 2);
  assign phase   = count_next[1:0];
  assign in_bit  = running_next && cycle >= 4'd1 && cycle <= 4'd8;
  assign odd_bit = cycle[0];
  assign p1      = phase == 2'd0;
  assign p2      = phase == 2'd1;
  assign p3      = phase == 2'd2;
  assign p4      = phase == 2'd3;

  logic sampling;
  logic first_a;
  logic bit_value;

  always_comb begin
    sampling  = running_next && cycle == 4'd0;
    first_a   = odd_bit;  // A is read first on odd bits
    bit_value = cmp;
  end

  // SWITCH REGISTERS, RISING EDGE
  logic h_smp_sel, a_smp_sel, b_smp_sel;
  logic [7:0] bits;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_on     <= 1'b0;
      ref_on    <= 1'b0;
      ped_on    <= 1'b0;
      h_on      <= 1'b0;
      a_on      <= 1'b0;
      b_on      <= 1'b0;
      h_smp_sel <= 1'b0;
      a_smp_sel <= 1'b0;
      b_smp_sel <= 1'b0;
      cmp_on    <= 1'b0;
      cmp_rst   <= 1'b1;
      bits      <= '0;
      dout      <= '0;
      sout      <= 1'b0;
      done      <= 1'b0;
      sample    <= 1'b0;
      start     <= 1'b0;
    end else begin
      // input sampling, cycle 0 P3 and P4
      in_on  <= sampling && p3;
      ped_on <= sampling && p4;
      sample <= sampling && p3;
      start  <= sampling && p1;

      // bit cycles
      h_on   <= (sampling && p4) || (in_bit && !p3);
      a_on   <= (sampling && (p3 || p4)) || (in_bit && ((p1 && first_a) || (p2 && !first_a) || p3 || p4));
      b_on   <= in_bit && ((p1 && !first_a) || (p2 && first_a) || p3 || p4);
      ref_on <= in_bit && (p3 || (p4 && bit_value));
      cmp_on <= in_bit && p3;
      cmp_rst <= !(in_bit && p3);

      h_smp_sel <= (sampling && p4) || (in_bit && p4);
      a_smp_sel <= (sampling && p3) || (in_bit && ((p1 && first_a) || (p2 && !first_a)));
      b_smp_sel <= in_bit && ((p1 && !first_a) || (p2 && first_a));

      // results: the bit is taken as P4 starts
      if (in_bit && p4) begin
        bits <= {bits[6:0], bit_value};
        sout <= bit_value;
      end else if (running_next && cycle == 4'd9 && p4) begin
        sout <= 1'b0;
      end
      if (running_next && cycle == 4'd9 && p1) dout <= bits;
      done <= running_next && cycle == 4'd9 && p1;
    end
  end

  // SAMPLE WINDOWS, FALLING EDGE
  // A gate switch closes at the rising edge and opens at the falling edge,
  // so its control is the rising-edge selection gated by a falling-edge copy
  // of it. The two registers change on opposite edges, so the AND cannot glitch.
  logic h_smp_late, a_smp_late, b_smp_late;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      h_smp_late <= 1'b0;
      a_smp_late <= 1'b0;
      b_smp_late <= 1'b0;
      cmp_strobe <= 1'b0;
    end else begin
      h_smp_late <= h_smp_sel;
      a_smp_late <= a_smp_sel;
      b_smp_late <= b_smp_sel;
      cmp_strobe <= cmp_on;
    end
  end

  assign h_smp = h_smp_sel && !h_smp_late;
  assign a_smp = a_smp_sel && !a_smp_late;
  assign b_smp = b_smp_sel && !b_smp_late;

endmodule
