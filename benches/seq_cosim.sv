// lufhr8_seq for ngspice's d_cosim (simulation="ivlng"), with the bench's reference clock: the shim maps
// ports by direction and position, so the sequencer's ports are gathered here into one input and one output
// vector. A d_cosim instance's node list [a b c] reaches a vector as {a, b, c}: its first node is bit 2.
//   instance inputs  [ref_on rst_n wake]    -> din  = {ref_on, rst_n, wake}
//   instance outputs [en lo_rst_n ready]    <- dout = {en, ~lo_rst, ready}
// lo_rst leaves inverted: d_cosim holds every output at ZERO until Icarus's first output arrives (its delay
// later), and ZERO is then the reset state of all three; the deck's kit inverter makes lo_rst.
// The reference clock is made here, a square of period T_REF_NS that runs while ref_on is high (the first
// rising edge half a period after ref_on rises): inside Icarus it costs the analog solver no breakpoints.
// A deck may compile it with another period and wait (iverilog -P); the sequencer's F_REF_KHZ follows.
// Compiled by the deck that uses it (iverilog -g2012, with rtl/lufhr8_seq.sv), never committed compiled.
`timescale 1ns / 1ps
module lufhr8_seq_cosim #(
    parameter real         T_REF_NS  = 62.5,   // the 16 MHz crystal reference
    parameter int unsigned T_WAIT_NS = 2_500   // the sequencer's default wait
) (
    input  logic [2:0] din,
    output logic [2:0] dout
);
    localparam int unsigned F_REF_KHZ = int'(1.0e6 / T_REF_NS);

    logic ref_clk = 1'b0;
    always begin
        wait (din[2] === 1'b1);
        #(T_REF_NS / 2.0) ref_clk = ~ref_clk;
    end

    logic lo_rst;
    lufhr8_seq #(.F_REF_KHZ(F_REF_KHZ), .T_WAIT_NS(T_WAIT_NS)) seq (
        .ref_clk(ref_clk), .rst_n(din[1]), .wake(din[0]), .en(dout[2]), .lo_rst(lo_rst), .ready(dout[0]));
    assign dout[1] = ~lo_rst;
endmodule
