// lufhr8_seq: power-up sequencer of lufhr8, in the always-on logic, clocked by the receiver's crystal reference.
//
// Sequence (all outputs straight from flops, one ref_clk period = 62.5 ns at 16 MHz):
//   wake rises     -> two flops synchronise it (wake_s), then en rises: the bias starts;
//   WAIT_CYCLES    -> lo_rst falls: the phase generator's dividers are released (their own 2-flop
//                     synchroniser on the LO clock takes it from there);
//   READY_CYCLES   -> ready rises, once the LO has run for that long;
//   wake falls     -> ready falls and lo_rst rises together, then en falls one cycle later, so the LO is
//                     held in reset before its bias goes away.
// A wake that falls while the sequence is still waiting takes the same way down (lo_rst is already high).
// Reset (rst_n low, asynchronous): en low, lo_rst high, ready low, the synchroniser cleared.
// rst_n's release needs no synchroniser of its own: in the reset state with wake_s low, every flop but the
// synchroniser's first stage loads the value it already holds, so a release near a clock edge can only
// upset that first stage, which the second stage is there for.
module lufhr8_seq #(
    // Reference: a 16 MHz crystal (a common reference of a sub-GHz synthesiser; the 1.598 GHz LO clock is a
    // fractional multiple of it). Its +-100 ppm tolerance moves the wait by 0.25 ns: nothing.
    parameter int unsigned F_REF_KHZ = 16_000,
    // Wait from en rising to lo_rst falling: 2.5 us, a margin of 25 % (0.5 us) over the specification's
    // 2 us start-up row, whose worst event measures 1.49 us (startup bench, schematic, ss corners), so 1 us over
    // that measurement. The synchroniser adds 2 to 3 cycles before en, which the wait does not count.
    parameter int unsigned T_WAIT_NS = 2_500,
    // From lo_rst falling to ready rising: the dividers start within ~4 ns (two 625.8 ps LO-clock cycles
    // of their synchroniser and the first edges), so 2 reference cycles (125 ns) leave a wide margin.
    parameter int unsigned READY_CYCLES = 2
) (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic wake,
    output logic en,
    output logic lo_rst,
    output logic ready
);
    // Whole reference cycles in T_WAIT_NS, rounded up (T_WAIT_NS * F_REF_KHZ / 1e6); 40 at the defaults.
    localparam int unsigned WAIT_CYCLES = (T_WAIT_NS * F_REF_KHZ + 999_999) / 1_000_000;
    localparam int unsigned CW = $clog2(WAIT_CYCLES > READY_CYCLES ? WAIT_CYCLES : READY_CYCLES) + 1;

    typedef enum logic [2:0] {
        OFF   = 3'd0,   // en 0, lo_rst 1, ready 0
        BIAS  = 3'd1,   // en 1, lo_rst 1, ready 0: waiting out the bias start-up
        LO    = 3'd2,   // en 1, lo_rst 0, ready 0: the LO runs
        READY = 3'd3,   // en 1, lo_rst 0, ready 1
        DOWN  = 3'd4    // en 1, lo_rst 1, ready 0: one cycle with the LO held before en falls
    } state_t;

    state_t          state;
    logic [CW-1:0]   count;
    logic            wake_m, wake_s;   // synchroniser: first (may go metastable) and second stage

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_m <= 1'b0;
            wake_s <= 1'b0;
        end else begin
            wake_m <= wake;
            wake_s <= wake_m;
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= OFF;
            count  <= '0;
            en     <= 1'b0;
            lo_rst <= 1'b1;
            ready  <= 1'b0;
        end else begin
            case (state)
                OFF: if (wake_s) begin
                    state <= BIAS;
                    count <= '0;
                    en    <= 1'b1;
                end
                BIAS: if (!wake_s) begin
                    state <= DOWN;
                end else if (count == CW'(WAIT_CYCLES - 1)) begin
                    state  <= LO;
                    count  <= '0;
                    lo_rst <= 1'b0;
                end else begin
                    count <= count + 1'b1;
                end
                LO: if (!wake_s) begin
                    state  <= DOWN;
                    lo_rst <= 1'b1;
                end else if (count == CW'(READY_CYCLES - 1)) begin
                    state <= READY;
                    ready <= 1'b1;
                end else begin
                    count <= count + 1'b1;
                end
                READY: if (!wake_s) begin
                    state  <= DOWN;
                    lo_rst <= 1'b1;
                    ready  <= 1'b0;
                end
                DOWN: begin
                    state <= OFF;
                    en    <= 1'b0;
                end
                default: begin
                    state  <= OFF;
                    en     <= 1'b0;
                    lo_rst <= 1'b1;
                    ready  <= 1'b0;
                end
            endcase
        end
    end
endmodule
