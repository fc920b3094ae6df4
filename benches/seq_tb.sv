// Self-checking bench of lufhr8_seq (Icarus, -g2012), run by benches/seq_sim.py.
//
// The reference model below is behavioural and written from the sequence as specified, not from the RTL:
// a task steps it once a reference cycle (two-stage wake synchroniser, then the sequence counted in cycles
// since en rose), another task resets it. Every cycle, at the falling clock edge, the bench compares en,
// lo_rst and ready with the model; it also holds the outputs to four rules of their own (lo_rst falls no
// earlier than the start-up row after en rose, ready rises a cycle or more after lo_rst fell, en falls only
// a cycle or more after lo_rst rose and ready fell, ready only with en high and lo_rst low), and counts any
// x or z on an output once the first reset has been applied (the reset test: wake is x while rst_n is low).
// Stimulus: directed cases (a whole sequence up and down, short wake pulses, wake dropping mid-wait, at the
// release and between release and ready, reset mid-sequence), then random wake patterns from a fixed seed,
// with wake edges and resets away from clock edges, and resets mid-sequence.
// Last line: "SEQ_TB checks C failures F unknown U" (seq_sim.py reads it; a run without it fails).
`timescale 1ns / 1ps

module seq_tb;
    localparam real T_REF_NS  = 62.5;     // 16 MHz crystal reference
    localparam real T_ROW_NS  = 2000.0;   // the specification's start-up row: the bias settles within 2 us
    localparam real T_WAIT_NS = 2500.0;   // the designed wait, en rising to lo_rst falling
    localparam int  WAIT      = $rtoi($ceil(T_WAIT_NS / T_REF_NS));   // 40 cycles
    localparam int  READY_DLY = 2;        // cycles from lo_rst falling to ready rising
    localparam int  N_RANDOM  = 400;      // random wake segments
    localparam int  SEED      = 1234567;  // fixed: every run draws the same patterns

    logic ref_clk = 1'b0;
    logic rst_n = 1'bx;     // power-on: unknown until the reset is applied at 3 ns
    logic wake = 1'bx;
    logic en, lo_rst, ready;

    lufhr8_seq dut (.ref_clk(ref_clk), .rst_n(rst_n), .wake(wake), .en(en), .lo_rst(lo_rst), .ready(ready));

    always #(T_REF_NS / 2) ref_clk = ~ref_clk;

    int checks = 0, failures = 0, unknown = 0, reported = 0;
    int n_ready = 0, n_abort_wait = 0, n_abort_lo = 0, n_reset_on = 0, n_pulse = 0;

    // ---- reference model --------------------------------------------------------------------------
    logic m_s1, m_s2;          // synchroniser stages
    logic m_en, m_lo, m_rdy;   // expected outputs
    logic m_down;              // the one cycle between lo_rst rising and en falling
    int   m_on;                // cycles since en rose
    bit   was_reset = 0;       // outputs are judged from the first reset on

    task automatic model_reset();
        m_s1 = 0; m_s2 = 0;
        m_en = 0; m_lo = 1; m_rdy = 0;
        m_down = 0; m_on = 0;
    endtask

    // One rising reference edge: the sequence acts on the synchronised wake as it stood before the edge.
    task automatic model_step(input logic w);
        if (!m_en) begin
            if (m_s2) begin m_en = 1; m_on = 0; end
        end else if (m_down) begin
            m_en = 0; m_down = 0;
        end else if (!m_s2) begin
            if (m_lo) n_abort_wait++;
            else if (!m_rdy) n_abort_lo++;
            m_lo = 1; m_rdy = 0; m_down = 1;
        end else begin
            m_on = m_on + 1;
            if (m_on == WAIT) m_lo = 0;
            if (m_on == WAIT + READY_DLY) m_rdy = 1;
        end
        m_s2 = m_s1;
        m_s1 = w;
    endtask

    // ---- checking ---------------------------------------------------------------------------------
    task automatic fail(input string what);
        failures++;
        if (reported < 20) begin
            $display("FAIL at %0t: %s (en %b lo_rst %b ready %b, model %b %b %b)", $time, what, en, lo_rst,
                     ready, m_en, m_lo, m_rdy);
            reported++;
        end
    endtask

    task automatic compare();
        checks++;
        if ((^{en, lo_rst, ready}) === 1'bx) begin
            unknown++;
            if (reported < 20) begin
                $display("UNKNOWN at %0t: en %b lo_rst %b ready %b", $time, en, lo_rst, ready);
                reported++;
            end
        end else if ({en, lo_rst, ready} !== {m_en, m_lo, m_rdy}) begin
            fail("outputs differ from the model");
        end else if (ready && !(en && !lo_rst)) begin
            fail("ready without en high and lo_rst low");
        end
    endtask

    always @(negedge ref_clk) if (was_reset) compare();

    always @(posedge ref_clk) begin
        if (rst_n) model_step(wake);
        else model_reset();
    end

    always @(negedge rst_n) begin
        model_reset();
        was_reset = 1;
        #1 compare();   // an asynchronous reset acts at once
    end

    // Rules on the outputs' own edges, independent of the model.
    realtime t_en_rise = 0, t_lo_fall = 0, t_lo_rise = 0, t_rdy_fall = 0;
    always @(posedge en) t_en_rise = $realtime;
    always @(negedge lo_rst) if (was_reset) begin
        t_lo_fall = $realtime;
        if (!en || $realtime - t_en_rise < T_ROW_NS) fail("lo_rst released within the start-up row after en");
    end
    always @(posedge lo_rst) t_lo_rise = $realtime;
    always @(negedge ready) t_rdy_fall = $realtime;
    always @(posedge ready) if (was_reset) begin
        n_ready++;
        if (lo_rst || $realtime - t_lo_fall < T_REF_NS - 0.01) fail("ready less than a cycle after lo_rst fell");
    end
    always @(negedge en) if (was_reset && rst_n) begin
        if (!lo_rst || ready || $realtime - t_lo_rise < T_REF_NS - 0.01 ||
            (t_rdy_fall > t_en_rise && $realtime - t_rdy_fall < T_REF_NS - 0.01))
            fail("en fell without a cycle of lo_rst high and ready low before it");
    end

    // ---- stimulus helpers: every wake and rst_n edge lands an integer number of ns after a rising edge,
    // never on a clock edge (the edges fall on odd multiples of 31.25 ns) ----------------------------------
    task automatic cycles(input int n);
        repeat (n) @(posedge ref_clk);
    endtask

    task automatic set_wake(input logic v, input int offset_ns);
        #(offset_ns) wake = v;
    endtask

    task automatic reset_pulse(input int offset_ns, input int len_ns);
        #(offset_ns) rst_n = 0;
        #(len_ns) rst_n = 1;
    endtask

    task automatic quiet_start();   // reset, wake low, settled
        cycles(1);
        reset_pulse(7, 100);
        wake = 0;
        cycles(4);
    endtask

    int seed = SEED;
    function automatic int urand(input int lo, input int hi);   // lo..hi inclusive
        urand = lo + ($unsigned($random(seed)) % (hi - lo + 1));
    endfunction

    // ---- directed cases and random patterns ------------------------------------------------------
    initial begin
        $timeformat(-9, 2, " ns", 0);
        // reset test: wake unknown while rst_n is low from time 0, then released with wake low
        #3;
        rst_n = 0;
        cycles(3);
        set_wake(0, 11);
        #20 rst_n = 1;
        cycles(4);

        // 1. a whole sequence up, then down
        set_wake(1, 13);
        cycles(WAIT + READY_DLY + 8);
        set_wake(0, 29);
        cycles(6);

        // 2. short wake pulses: within a cycle, across one edge, across two and three edges
        set_wake(1, 5);  #(20) wake = 0;  cycles(6);     // 20 ns, between two edges: never seen
        set_wake(1, 40); #(40) wake = 0;  cycles(6);     // crosses one edge: one cycle in the synchroniser
        set_wake(1, 3);  #(100) wake = 0; cycles(8);     // crosses two edges
        set_wake(1, 3);  #(170) wake = 0; cycles(8);     // crosses three edges
        n_pulse += 4;

        // 3. wake dropping mid-wait, one cycle before the release, at the release, between release and ready
        for (int k = 0; k < 5; k++) begin
            int hold;
            hold = (k == 0) ? WAIT / 2 : (k == 1) ? WAIT : (k == 2) ? WAIT + 1 : (k == 3) ? WAIT + 2 : WAIT + 3;
            quiet_start();
            set_wake(1, 9);
            cycles(hold);
            set_wake(0, 17);
            cycles(6);
        end

        // 4. reset mid-sequence: while waiting, while ready, in the cycle between lo_rst and en going down
        quiet_start();
        set_wake(1, 9); cycles(WAIT / 3); reset_pulse(21, 150); cycles(WAIT + READY_DLY + 6);
        reset_pulse(44, 80); cycles(WAIT + READY_DLY + 6);
        set_wake(0, 10); cycles(1); reset_pulse(3, 30);
        cycles(6);
        // 5. wake back high in the cycle where en falls
        quiet_start();
        set_wake(1, 9); cycles(WAIT + READY_DLY + 4);
        set_wake(0, 9); cycles(3); set_wake(1, 9);
        cycles(WAIT + READY_DLY + 4);
        set_wake(0, 9); cycles(6);

        // random wake patterns (fixed seed): segment lengths short, around the wait, or long
        for (int s = 0; s < N_RANDOM; s++) begin
            int kind, len, off;
            kind = urand(0, 9);
            off = urand(1, 61);
            if (kind < 3) len = urand(0, 3);
            else if (kind < 7) len = urand(WAIT - 3, WAIT + READY_DLY + 3);
            else len = urand(WAIT + READY_DLY + 4, 2 * WAIT);
            if (kind == 0) begin
                // a pulse shorter than a cycle, at a random phase
                set_wake(~wake, off);
                #(urand(2, 60)) wake = ~wake;
                n_pulse++;
            end else begin
                set_wake(~wake, off);
            end
            if (urand(0, 19) == 0) begin
                // reset mid-segment at a random cycle and phase
                cycles(urand(0, len));
                if (en) n_reset_on++;
                reset_pulse(urand(1, 61), urand(5, 200));
            end else begin
                cycles(len);
            end
        end
        wake = 0;
        cycles(WAIT);

        // a bench that never exercised the sequence is no check
        $display("coverage: ready reached %0d times, waits cut short %0d, cut between release and ready %0d, resets with en high %0d, short pulses %0d",
                 n_ready, n_abort_wait, n_abort_lo, n_reset_on, n_pulse);
        if (n_ready < 20 || n_abort_wait < 10 || n_abort_lo < 2 || n_reset_on < 3 || n_pulse < 20) begin
            $display("FAIL: the bench did not exercise the sequence enough (coverage line above)");
            failures++;
        end
        $display("SEQ_TB checks %0d failures %0d unknown %0d", checks, failures, unknown);
        $finish;
    end
endmodule
