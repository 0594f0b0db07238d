// mode_ctrl testbench on the filter model
`timescale 1ns / 1ps

module mode_ctrl_tb;

    localparam real PERIOD_NS = 20.0;
    localparam real F0_HZ     = 4.85e6;
    localparam real GAIN      = 0.988;
    localparam real VDD       = 1.2;
    localparam real PI        = 3.14159265358979;

    // Wake-up counts of mode_ctrl, its defaults, which the routed netlist keeps
    localparam int WAKE_CYCLES  = 256;
    localparam int READY_CYCLES = 256;

    // A change takes four clk edges in mode_ctrl
    // A tune code moves tune_on on the fourth, the edge where a mode change opens the switches.
    localparam int SETTLE_CYCLES       = 12;
    localparam int LATENCY_CYCLES      = 8;
    localparam int TUNE_LATENCY_CYCLES = 4;
    localparam int HISTORY_SIZE        = 32;

    // Edges after a release of reset or power-down
    // The release takes two edges, tap_short rises on the third and falls WAKE_CYCLES later, and a waiting
    // code moves tune_on, or a waiting mode opens the switches, on the edge after that.
    localparam int TAP_RISE_EDGES       = 3;
    localparam int TAP_FALL_EDGES       = TAP_RISE_EDGES + WAKE_CYCLES;
    localparam int READY_EDGES          = TAP_FALL_EDGES + READY_CYCLES;
    localparam int RESET_LATENCY_CYCLES = TAP_FALL_EDGES + 1;
    localparam int WAKE_SETTLE_CYCLES   = TAP_FALL_EDGES + SETTLE_CYCLES;
    localparam int READY_SETTLE_CYCLES  = READY_EDGES + 2;

    localparam logic [1:0] LOW_PASS  = 2'b00;
    localparam logic [1:0] BAND_PASS = 2'b01;
    localparam logic [1:0] HIGH_PASS = 2'b10;
    localparam logic [1:0] NOTCH     = 2'b11;

    localparam logic [2:0] RESET_CODE = 3'd4;
    localparam logic [2:0] MODE_CODE  = 3'd2;
    localparam real MODE_CODE_F0_RATIO = 1.2;

    real vdd, vss, vin, vcm, out;
    logic clk, rst_n, pd, ready;
    logic [1:0] mode;
    logic [2:0] tune;

    int failures = 0;
    int checks = 0;
    int group_failures, group_checks;
    string group_title;

    logic [5:0] enables = 6'bx;
    logic       monitor_on = 1'b0;
    realtime    open_since = 0.0;
    logic [5:0] history [0:HISTORY_SIZE-1];
    realtime    history_time [0:HISTORY_SIZE-1];
    int         history_count = 0;

    // Bits that change first in a skewed code change, the lower ones and then the upper ones
    logic [2:0] early_sets [4] = '{3'b011, 3'b001, 3'b100, 3'b110};

    logic [2:0] code_on = 3'bx;
    logic [2:0] code_from = RESET_CODE;
    logic [2:0] code_to = RESET_CODE;
    int         code_moves = 0;
    realtime    code_move_time = 0.0;
    int         third_codes = 0;

    // Releases of reset and power-down, and the edges of tap_short and ready since a release
    logic    running = 1'b0;
    realtime release_time = 0.0;
    realtime stop_time = 0.0;
    int      tap_rises = 0, tap_falls = 0, ready_rises = 0, ready_falls = 0;
    realtime tap_rise_time = 0.0, tap_fall_time = 0.0, ready_rise_time = 0.0;

    real tone_amplitude = 0.0;
    real tone_hz = 0.0;
    real vin_offset = 0.0;

    dvcc_filter #(.F0_HZ(F0_HZ), .GAIN(GAIN), .F0_RATIO_2(MODE_CODE_F0_RATIO)) dut (
        .vdd(vdd), .vss(vss), .vin(vin), .vcm(vcm), .out(out),
        .clk(clk), .rst_n(rst_n), .pd(pd), .mode(mode), .tune(tune), .ready(ready)
    );

    // Probe the first synchroniser stage
    // The routed netlist has no register vectors, so tb/logic_gates.sh writes the paths of its flip-flops.
`ifdef GATE_LEVEL
`include "sync_probes.svh"
`else
`define MODE_META dut.control.mode_meta
`define TUNE_META dut.control.tune_meta
`endif

    // Mode table as {ref_en, sig}
    function automatic logic [5:0] gates(input logic [1:0] code);
        case (code)
            LOW_PASS:  gates = {3'b110, 3'b001};
            BAND_PASS: gates = {3'b011, 3'b100};
            HIGH_PASS: gates = {3'b001, 3'b110};
            default:   gates = {3'b000, 3'b111};
        endcase
    endfunction

    function automatic string mode_name(input logic [1:0] code);
        case (code)
            LOW_PASS:  mode_name = "low-pass";
            BAND_PASS: mode_name = "band-pass";
            HIGH_PASS: mode_name = "high-pass";
            default:   mode_name = "notch";
        endcase
    endfunction

    function automatic string cause_name(input bit by_pd);
        if (by_pd)
            cause_name = "power-down";
        else
            cause_name = "reset";
    endfunction

    function automatic bit is_mode_set(input logic [5:0] value);
        is_mode_set = value === gates(LOW_PASS) || value === gates(BAND_PASS)
                   || value === gates(HIGH_PASS) || value === gates(NOTCH);
    endfunction

    // Count the clk edges after one time, up to and including another
    function automatic int edges_after(input realtime from, input realtime to);
        edges_after = $rtoi((to - PERIOD_NS / 2.0 + 0.001) / PERIOD_NS) - $rtoi((from - PERIOD_NS / 2.0 + 0.001) / PERIOD_NS);
    endfunction

    // Find the time of the nth clk edge after a given time
    function automatic realtime edge_time(input realtime from, input int n);
        edge_time = ($rtoi((from - PERIOD_NS / 2.0 + 0.001) / PERIOD_NS) + n) * PERIOD_NS + PERIOD_NS / 2.0;
    endfunction

    // Count one check
    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("  FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Print one line for each group
    task automatic start_group(input string title);
        group_title = title;
        group_failures = failures;
        group_checks = checks;
    endtask

    task automatic end_group;
        $display("%s: %0d checks, %0d failed", group_title, checks - group_checks, failures - group_failures);
    endtask

    // Run the 50 MHz clock
    initial clk = 1'b0;
    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Drive vin half a model step after each model step
    initial begin
        vin = VDD / 3.0;
        #0.5;
        forever begin
            vin = vcm + vin_offset + tone_amplitude * $sin(2.0 * PI * tone_hz * $realtime * 1.0e-9);
            #1.0;
        end
    end

    // Keep the times at which reset or power-down was released and asserted
    always @(rst_n or pd) begin : run_monitor
        logic now;
        now = rst_n === 1'b1 && pd === 1'b0;
        if (now && !running) release_time = $realtime;
        if (!now && running) stop_time = $realtime;
        running = now;
    end

    // Judge every edge of tap_short against the last release
    always @(dut.tap_short) begin : tap_monitor
        #0;
        if (monitor_on) begin
            if (dut.tap_short === 1'b1) begin
                tap_rises++;
                tap_rise_time = $realtime;
                check(running && edges_after(release_time, $realtime) == TAP_RISE_EDGES,
                      $sformatf("tap_short rose %0d clk edges after the release, expected %0d",
                                edges_after(release_time, $realtime), TAP_RISE_EDGES));
            end else if (dut.tap_short === 1'b0) begin
                tap_falls++;
                tap_fall_time = $realtime;
                if (running)
                    check(edges_after(release_time, $realtime) == TAP_FALL_EDGES,
                          $sformatf("tap_short fell %0d clk edges after the release, expected %0d",
                                    edges_after(release_time, $realtime), TAP_FALL_EDGES));
                else
                    check($realtime == stop_time, "tap_short fell after reset or power-down was asserted");
            end else begin
                check(1'b0, "tap_short unknown");
            end
        end
    end

    // Judge every edge of ready against the last release
    always @(ready) begin : ready_monitor
        #0;
        if (monitor_on) begin
            if (ready === 1'b1) begin
                ready_rises++;
                ready_rise_time = $realtime;
                check(running && edges_after(release_time, $realtime) == READY_EDGES,
                      $sformatf("ready rose %0d clk edges after the release, expected %0d",
                                edges_after(release_time, $realtime), READY_EDGES));
            end else if (ready === 1'b0) begin
                ready_falls++;
                check(!running && $realtime == stop_time, "ready fell without reset or power-down");
            end else begin
                check(1'b0, "ready unknown");
            end
        end
    end

    // Judge every settled change of the enables
    // The #0 lets sig and ref_en, written on the same edge, be read together.
    always @(dut.sig or dut.ref_en) begin : monitor
        logic [5:0] next;
        #0;
        next = {dut.ref_en, dut.sig};
        if (next !== enables) begin
            if (monitor_on) begin
                check(!$isunknown(next), $sformatf("enables unknown (sig %b, ref_en %b)", dut.sig, dut.ref_en));
                check((next[5:3] & next[2:0]) == 3'b000,
                      $sformatf("sig and ref_en both high (sig %b, ref_en %b)", dut.sig, dut.ref_en));
                check(next === 6'b0 || is_mode_set(next),
                      $sformatf("enables match no mode (sig %b, ref_en %b)", dut.sig, dut.ref_en));
                if (!running) begin
                    check(next === gates(LOW_PASS), "reset did not apply low-pass");
                end else if (edges_after(release_time, $realtime) <= TAP_FALL_EDGES) begin
                    check(1'b0, $sformatf("enables moved %0d clk edges after the release, within the first count",
                                          edges_after(release_time, $realtime)));
                end else if ((next & ~enables) != 6'b0) begin
                    check(enables === 6'b0, $sformatf("switch closed while the old set was closed (%b to %b)", enables, next));
                    check($realtime - open_since >= PERIOD_NS - 0.001,
                          $sformatf("switches open for %0.1f ns only", $realtime - open_since));
                end
                if (history_count < HISTORY_SIZE) begin
                    history[history_count] = next;
                    history_time[history_count] = $realtime;
                end
                history_count++;
            end
            if (next === 6'b0) open_since = $realtime;
            enables = next;
        end
    end

    // Judge every settled change of tune_on
    // Only the old and the new code of the change under test, or code 4 in reset, may appear.
    always @(dut.tune_on) begin : tune_monitor
        logic [2:0] next;
        #0;
        next = dut.tune_on;
        if (next !== code_on) begin
            if (monitor_on) begin
                if (!running) begin
                    check(next === RESET_CODE, $sformatf("reset did not apply code 4 (tune_on %b)", next));
                end else if (edges_after(release_time, $realtime) <= TAP_FALL_EDGES) begin
                    check(1'b0, $sformatf("tune_on moved %0d clk edges after the release, within the first count",
                                          edges_after(release_time, $realtime)));
                end else if (next !== code_from && next !== code_to) begin
                    third_codes++;
                    check(1'b0, $sformatf("tune_on %b is neither code %0d nor code %0d", next, code_from, code_to));
                end
                code_moves++;
                code_move_time = $realtime;
            end
            code_on = next;
        end
    end

    // Check what the enables did since the history was cleared
    task automatic check_history(input logic [1:0] target, input bit moves, input realtime start, input int latency,
                                 input string label);
        if (!moves) begin
            check(history_count == 0, $sformatf("%s: enables moved %0d times", label, history_count));
        end else begin
            check(history_count == 2, $sformatf("%s: %0d changes of the enables, expected 2", label, history_count));
            if (history_count >= 2) begin
                check(history[0] === 6'b0, $sformatf("%s: old set not released first (%b)", label, history[0]));
                check(history[1] === gates(target), $sformatf("%s: closed %b, expected %b", label, history[1], gates(target)));
                check(history_time[1] - history_time[0] >= PERIOD_NS - 0.001,
                      $sformatf("%s: released for %0.1f ns only", label, history_time[1] - history_time[0]));
                check(history_time[1] - start <= latency * PERIOD_NS,
                      $sformatf("%s: new set after %0.1f ns", label, history_time[1] - start));
            end
        end
        check({dut.ref_en, dut.sig} === gates(target),
              $sformatf("%s: enables %b, expected %b", label, {dut.ref_en, dut.sig}, gates(target)));
    endtask

    // Check what tune_on did since its count was cleared
    task automatic check_code_history(input logic [2:0] target, input bit moves, input realtime expected,
                                      input string label);
        if (!moves) begin
            check(code_moves == 0, $sformatf("%s: tune_on moved %0d times", label, code_moves));
        end else begin
            check(code_moves == 1, $sformatf("%s: %0d changes of tune_on, expected 1", label, code_moves));
            check(code_move_time - expected < 0.01 && expected - code_move_time < 0.01,
                  $sformatf("%s: tune_on moved at %0.1f ns, expected %0.1f ns", label, code_move_time, expected));
        end
        check(dut.tune_on === target, $sformatf("%s: tune_on %b, expected %b", label, dut.tune_on, target));
    endtask

    // Settle in a mode from any other
    task automatic go_to(input logic [1:0] code);
        if (mode !== code) begin
            @(posedge clk);
            #5;
            mode = code;
        end
        repeat (SETTLE_CYCLES) @(posedge clk);
        #5;
        check({dut.ref_en, dut.sig} === gates(code), $sformatf("did not settle in %s", mode_name(code)));
    endtask

    // Settle at a tune code from any other
    task automatic go_to_code(input logic [2:0] code);
        if (tune !== code) begin
            @(posedge clk);
            #5;
            code_from = dut.tune_on;
            code_to = code;
            tune = code;
        end
        repeat (SETTLE_CYCLES) @(posedge clk);
        #5;
        check(dut.tune_on === code, $sformatf("did not settle at code %0d", code));
        code_from = code;
        code_to = code;
    endtask

    // Change the mode pins together between clk edges
    task automatic change(input logic [1:0] from, input logic [1:0] to);
        realtime start;
        string label;
        label = $sformatf("%s to %s", mode_name(from), mode_name(to));
        go_to(from);
        @(posedge clk);
        #5;
        history_count = 0;
        code_moves = 0;
        start = $realtime;
        mode = to;
        repeat (SETTLE_CYCLES) @(posedge clk);
        #5;
        check_history(to, from != to, start, LATENCY_CYCLES, label);
        check_code_history(tune, 1'b0, 0.0, label);
        check(ready === 1'b1, $sformatf("%s: ready low after the change", label));
    endtask

    // Change the two mode bits 1 ns apart, one on each side of a clk edge
    task automatic skewed_change(input logic [1:0] from, input logic [1:0] to, input int first);
        realtime start;
        string label;
        logic [1:0] middle;
        middle = from;
        middle[first] = to[first];
        label = $sformatf("%s to %s, bit %0d first", mode_name(from), mode_name(to), first);
        go_to(from);
        @(posedge clk);
        #(PERIOD_NS - 0.5);
        history_count = 0;
        code_moves = 0;
        start = $realtime;
        mode[first] = to[first];
        #1.0;
        mode[1 - first] = to[1 - first];
        check(`MODE_META === middle, $sformatf("%s: the synchroniser did not sample %b", label, middle));
        repeat (SETTLE_CYCLES) @(posedge clk);
        #5;
        for (int i = 0; i < history_count && i < HISTORY_SIZE; i++)
            check(history[i] !== gates(middle), $sformatf("%s: %s reached the enables", label, mode_name(middle)));
        check_history(to, 1'b1, start, LATENCY_CYCLES, label);
        check_code_history(tune, 1'b0, 0.0, label);
    endtask

    // Assert reset or power-down at once, and check that every output follows at once
    task automatic enter_reset(input bit by_pd, input string label);
        if (by_pd)
            pd = 1'b1;
        else
            rst_n = 1'b0;
        #1;
        check({dut.ref_en, dut.sig} === gates(LOW_PASS), $sformatf("%s: low-pass not applied at once", label));
        check(dut.tune_on === RESET_CODE, $sformatf("%s: code 4 not applied at once", label));
        check(dut.tap_short === 1'b0, $sformatf("%s: tap_short high", label));
        check(ready === 1'b0, $sformatf("%s: ready did not fall at once", label));
    endtask

    // Release reset or power-down and clear the records of what follows
    task automatic leave_reset(input bit by_pd);
        history_count = 0;
        code_moves = 0;
        tap_rises = 0;
        tap_falls = 0;
        ready_rises = 0;
        ready_falls = 0;
        if (by_pd)
            pd = 1'b0;
        else
            rst_n = 1'b1;
    endtask

    // Check the first count after a release at start, and the second where ready has had time to rise
    task automatic check_wake(input realtime start, input bit with_ready, input string label);
        check(tap_rises == 1 && tap_falls == 1,
              $sformatf("%s: tap_short rose %0d and fell %0d times", label, tap_rises, tap_falls));
        check(tap_rise_time == edge_time(start, TAP_RISE_EDGES),
              $sformatf("%s: tap_short rose at %0.1f ns", label, tap_rise_time));
        check(tap_fall_time - tap_rise_time == WAKE_CYCLES * PERIOD_NS,
              $sformatf("%s: tap_short high for %0.1f ns", label, tap_fall_time - tap_rise_time));
        check(dut.tap_short === 1'b0, $sformatf("%s: tap_short high after the first count", label));
        if (with_ready) begin
            check(ready_rises == 1 && ready_falls == 0,
                  $sformatf("%s: ready rose %0d and fell %0d times", label, ready_rises, ready_falls));
            check(ready_rise_time - tap_fall_time == READY_CYCLES * PERIOD_NS,
                  $sformatf("%s: ready rose %0.1f ns after tap_short fell", label, ready_rise_time - tap_fall_time));
            check(ready === 1'b1, $sformatf("%s: ready low after both counts", label));
        end else begin
            check(ready_rises == 0 && ready === 1'b0, $sformatf("%s: ready rose within the second count", label));
        end
    endtask

    // Check that a mode waiting at a release opens the switches on the edge after the first count
    task automatic check_wake_mode(input logic [1:0] target, input realtime start, input string label);
        if (target != LOW_PASS && history_count >= 1)
            check(history_time[0] == edge_time(start, RESET_LATENCY_CYCLES),
                  $sformatf("%s: switches opened at %0.1f ns, expected %0.1f ns", label, history_time[0],
                            edge_time(start, RESET_LATENCY_CYCLES)));
        check_history(target, target != LOW_PASS, start, RESET_LATENCY_CYCLES + 1, label);
    endtask

    // Wait for ready after an earlier release
    task automatic wait_ready(input string label);
        int cycles;
        cycles = 0;
        while (ready !== 1'b1 && cycles < READY_SETTLE_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        #5;
        check(ready === 1'b1, $sformatf("%s: ready did not rise", label));
    endtask

    // Assert reset or power-down in one phase of a change, then release it in a given mode
    // Phase 0 is one clk cycle after the pins change, 1 is the release cycle, 2 is just after the new set closes.
    task automatic reset_in_change(input logic [1:0] from, input logic [1:0] to, input int phase, input logic [1:0] released_in,
                                   input bit by_pd);
        realtime start;
        string label;
        logic [5:0] expected;
        int cycles;
        label = $sformatf("%s to %s, %s in phase %0d, released in %s", mode_name(from), mode_name(to),
                          cause_name(by_pd), phase, mode_name(released_in));
        go_to(from);
        @(posedge clk);
        #5;
        mode = to;

        // Find the phase 2 ns after a clk edge
        expected = phase == 0 ? gates(from) : phase == 1 ? 6'b0 : gates(to);
        cycles = 0;
        do begin
            @(posedge clk);
            #2;
            cycles++;
        end while ({dut.ref_en, dut.sig} !== expected && cycles < LATENCY_CYCLES);
        check({dut.ref_en, dut.sig} === expected, $sformatf("%s: phase not reached", label));
        if (by_pd)
            check(ready === 1'b1, $sformatf("%s: ready low before the change", label));

        enter_reset(by_pd, label);
        mode = released_in;
        repeat (3) @(posedge clk);
        #5;
        check({dut.ref_en, dut.sig} === gates(LOW_PASS), $sformatf("%s: low-pass not held in reset", label));
        check(dut.tune_on === RESET_CODE, $sformatf("%s: code 4 not held in reset", label));

        // Release it with the tune pins away from code 4
        code_from = RESET_CODE;
        code_to = tune;
        start = $realtime;
        leave_reset(by_pd);
        repeat (by_pd ? READY_SETTLE_CYCLES : WAKE_SETTLE_CYCLES) @(posedge clk);
        #5;
        check_wake_mode(released_in, start, label);
        check_code_history(tune, tune != RESET_CODE, start - 5.0 + RESET_LATENCY_CYCLES * PERIOD_NS, label);
        check_wake(start, by_pd, label);
        code_from = tune;
    endtask

    // Change the tune pins together between clk edges
    task automatic code_change(input logic [2:0] from, input logic [2:0] to);
        realtime start;
        string label;
        label = $sformatf("code %0d to %0d", from, to);
        go_to_code(from);
        @(posedge clk);
        #5;
        history_count = 0;
        code_moves = 0;
        code_to = to;
        start = $realtime;
        tune = to;
        repeat (SETTLE_CYCLES) @(posedge clk);
        #5;
        check_code_history(to, from != to, start - 5.0 + TUNE_LATENCY_CYCLES * PERIOD_NS, label);
        check(history_count == 0, $sformatf("%s: enables moved %0d times", label, history_count));
        check(ready === 1'b1, $sformatf("%s: ready low after the change", label));
        code_from = to;
    endtask

    // Change the bits of early 1 ns ahead of the rest, one group on each side of a clk edge
    task automatic skewed_code_change(input logic [2:0] from, input logic [2:0] to, input logic [2:0] early);
        realtime edge_time;
        string label;
        logic [2:0] middle;
        middle = (to & early) | (from & ~early);
        label = $sformatf("code %0d to %0d through %0d", from, to, middle);
        go_to_code(from);
        @(posedge clk);
        #(PERIOD_NS - 0.5);
        history_count = 0;
        code_moves = 0;
        code_to = to;
        tune = middle;
        #1.0;
        tune = to;
        edge_time = $realtime - 0.5;
        check(`TUNE_META === middle, $sformatf("%s: the synchroniser did not sample %b", label, middle));
        repeat (SETTLE_CYCLES) @(posedge clk);
        #5;
        check_code_history(to, 1'b1, edge_time + TUNE_LATENCY_CYCLES * PERIOD_NS, label);
        check(history_count == 0, $sformatf("%s: enables moved %0d times", label, history_count));
        code_from = to;
    endtask

    // Change mode and tune code a number of clk cycles apart, the mode first for a positive lag
    task automatic mode_and_code_change(input logic [1:0] mode_from, input logic [1:0] mode_to,
                                        input logic [2:0] from, input logic [2:0] to, input int lag);
        realtime first_edge, mode_start, code_edge;
        string label;
        label = $sformatf("%s to %s, code %0d to %0d, tune pins %0d cycles after the mode pins", mode_name(mode_from),
                          mode_name(mode_to), from, to, lag);
        go_to(mode_from);
        go_to_code(from);
        @(posedge clk);
        first_edge = $realtime;
        #5;
        history_count = 0;
        code_moves = 0;
        code_to = to;
        if (lag >= 0) begin
            mode_start = $realtime;
            mode = mode_to;
            repeat (lag) @(posedge clk);
            #5;
            code_edge = first_edge + lag * PERIOD_NS;
            tune = to;
        end else begin
            code_edge = first_edge;
            tune = to;
            repeat (-lag) @(posedge clk);
            #5;
            mode_start = $realtime;
            mode = mode_to;
        end
        repeat (SETTLE_CYCLES) @(posedge clk);
        #5;
        check_history(mode_to, 1'b1, mode_start, LATENCY_CYCLES, label);
        check_code_history(to, 1'b1, code_edge + TUNE_LATENCY_CYCLES * PERIOD_NS, label);
        if (lag == 0)
            check(code_move_time == history_time[0],
                  $sformatf("%s: tune_on moved at %0.1f ns, the switches opened at %0.1f ns", label, code_move_time,
                            history_time[0]));
        code_from = to;
    endtask

    // Assert reset in one phase of a code change, then release it at a given code
    // Phase k is k + 1 clk cycles after the pins change, so phase 3 falls just after tune_on moved.
    task automatic reset_in_code_change(input logic [2:0] from, input logic [2:0] to, input int phase,
                                        input logic [2:0] released_at, input bit by_pd);
        realtime start;
        string label;
        logic [2:0] expected;
        label = $sformatf("code %0d to %0d, %s in phase %0d, released at code %0d", from, to,
                          cause_name(by_pd), phase, released_at);
        go_to_code(from);
        @(posedge clk);
        #5;
        code_to = to;
        tune = to;

        // Reach the phase 2 ns after a clk edge
        repeat (phase + 1) @(posedge clk);
        #2;
        expected = phase == 3 ? to : from;
        check(dut.tune_on === expected, $sformatf("%s: tune_on %b in this phase, expected %b", label, dut.tune_on,
                                                  expected));
        if (by_pd)
            check(ready === 1'b1, $sformatf("%s: ready low before the change", label));

        enter_reset(by_pd, label);
        tune = released_at;
        repeat (3) @(posedge clk);
        #5;
        check(dut.tune_on === RESET_CODE, $sformatf("%s: code 4 not held in reset", label));

        code_from = RESET_CODE;
        code_to = released_at;
        start = $realtime;
        leave_reset(by_pd);
        repeat (by_pd ? READY_SETTLE_CYCLES : WAKE_SETTLE_CYCLES) @(posedge clk);
        #5;
        check_code_history(released_at, released_at != RESET_CODE,
                           start - 5.0 + RESET_LATENCY_CYCLES * PERIOD_NS, label);
        check_wake_mode(mode, start, label);
        check_wake(start, by_pd, label);
        code_from = released_at;
    endtask

    // Release reset or power-down with the pins set before the release or in the first count
    // Another mode and code sit on the pins for a few cycles in the middle of the count and must not act.
    task automatic wake_up(input bit by_pd, input logic [1:0] target, input logic [2:0] code, input bit pins_in_count);
        realtime start;
        string label;
        label = $sformatf("%s released in %s at code %0d, pins set %s", cause_name(by_pd), mode_name(target), code,
                          pins_in_count ? "in the first count" : "before the release");
        @(posedge clk);
        #5;
        enter_reset(by_pd, label);
        repeat (3) @(posedge clk);
        #5;
        if (!pins_in_count) begin
            mode = target;
            tune = code;
        end
        code_from = RESET_CODE;
        code_to = code;
        start = $realtime;
        leave_reset(by_pd);

        // Try another mode and code in the middle of the count
        repeat (WAKE_CYCLES / 2) @(posedge clk);
        #5;
        check(dut.tap_short === 1'b1, $sformatf("%s: tap_short low in the first count", label));
        mode = ~target;
        tune = ~code;
        repeat (SETTLE_CYCLES) @(posedge clk);
        #5;
        mode = target;
        tune = code;
        repeat (READY_SETTLE_CYCLES - WAKE_CYCLES / 2 - SETTLE_CYCLES) @(posedge clk);
        #5;

        check_wake_mode(target, start, label);
        check_code_history(code, code != RESET_CODE, edge_time(start, RESET_LATENCY_CYCLES), label);
        check_wake(start, 1'b1, label);
        code_from = code;
    endtask

    // Overlap reset and power-down, and release first the one asserted first
    task automatic reset_and_power_down(input bit pd_first, input logic [1:0] target, input logic [2:0] code);
        realtime start;
        string label;
        label = $sformatf("%s, then %s, %s released first", cause_name(pd_first), cause_name(!pd_first),
                          cause_name(pd_first));
        @(posedge clk);
        #5;
        enter_reset(pd_first, label);
        repeat (2) @(posedge clk);
        #5;
        enter_reset(!pd_first, label);
        mode = target;
        tune = code;
        repeat (2) @(posedge clk);
        #5;

        // Release the first, which must start nothing
        leave_reset(pd_first);
        repeat (2 * SETTLE_CYCLES) @(posedge clk);
        #5;
        check(tap_rises == 0 && history_count == 0 && code_moves == 0,
              $sformatf("%s: the logic woke with %s still asserted", label, cause_name(!pd_first)));
        check({dut.ref_en, dut.sig} === gates(LOW_PASS) && dut.tune_on === RESET_CODE,
              $sformatf("%s: low-pass and code 4 not held", label));

        // Release the other
        code_from = RESET_CODE;
        code_to = code;
        start = $realtime;
        leave_reset(!pd_first);
        repeat (READY_SETTLE_CYCLES) @(posedge clk);
        #5;
        check_wake_mode(target, start, label);
        check_code_history(code, code != RESET_CODE, edge_time(start, RESET_LATENCY_CYCLES), label);
        check_wake(start, 1'b1, label);
        code_from = code;
    endtask

    // Assert reset or power-down again part way through the counts, which must then start over
    // A pulse of zero cycles is 4 ns wide and falls between two clk edges.
    task automatic interrupt_wake(input bit by_pd, input int after_cycles, input int pulse_cycles,
                                  input logic [1:0] target, input logic [2:0] code);
        realtime start;
        string label;
        label = $sformatf("%s for %0d cycles, %0d cycles after a release", cause_name(by_pd),
                          pulse_cycles, after_cycles);
        @(posedge clk);
        #5;
        enter_reset(by_pd, label);
        mode = target;
        tune = code;
        repeat (2) @(posedge clk);
        #5;
        code_from = RESET_CODE;
        code_to = code;
        leave_reset(by_pd);
        repeat (after_cycles) @(posedge clk);
        #5;

        // Interrupt the count
        enter_reset(by_pd, label);
        if (pulse_cycles > 0) begin
            repeat (pulse_cycles) @(posedge clk);
            #4;
        end else begin
            #3;
        end
        check({dut.ref_en, dut.sig} === gates(LOW_PASS) && dut.tune_on === RESET_CODE,
              $sformatf("%s: low-pass and code 4 not held", label));
        start = $realtime;
        leave_reset(by_pd);
        repeat (READY_SETTLE_CYCLES) @(posedge clk);
        #5;
        check_wake_mode(target, start, label);
        check_code_history(code, code != RESET_CODE, edge_time(start, RESET_LATENCY_CYCLES), label);
        check_wake(start, 1'b1, label);
        code_from = code;
    endtask

    // Correlate out with the tone over 20 of its cycles
    task automatic tone_gain(output real gain);
        real sum_sin, sum_cos, phase;
        int steps;
        sum_sin = 0.0;
        sum_cos = 0.0;
        steps = $rtoi(20.0 / tone_hz * 1.0e9);
        for (int n = 0; n < steps; n++) begin
            #1.0;
            phase = 2.0 * PI * tone_hz * $realtime * 1.0e-9;
            sum_sin += (out - vcm) * $sin(phase);
            sum_cos += (out - vcm) * $cos(phase);
        end
        gain = 2.0 * $sqrt(sum_sin * sum_sin + sum_cos * sum_cos) / steps / tone_amplitude;
    endtask

    // Stop a bench that hangs
    initial begin
        #6ms;
        $fatal(1, "error: mode_ctrl_tb did not finish");
    end

    initial begin
        real rest, early, late, low_pass_gain, notch_gain, held_out, held_vcm;
        realtime start;
        logic [1:0] from, to;

        vdd = VDD;
        vss = 0.0;
        mode = LOW_PASS;
        tune = RESET_CODE;
        pd = 1'b0;
        rst_n = 1'b1;

        start_group("reset at power-up with pd low");
        #3 rst_n = 1'b0;
        #1;
        check({dut.ref_en, dut.sig} === gates(LOW_PASS), "low-pass not applied at reset");
        check(dut.tune_on === RESET_CODE, "code 4 not applied at reset");
        check(dut.tap_short === 1'b0 && ready === 1'b0, "tap_short or ready high in reset");
        monitor_on = 1'b1;
        repeat (4) @(posedge clk);
        #5;
        start = $realtime;
        leave_reset(1'b0);
        repeat (READY_SETTLE_CYCLES) @(posedge clk);
        #5;
        check_wake_mode(LOW_PASS, start, "power-up");
        check_code_history(RESET_CODE, 1'b0, 0.0, "power-up");
        check_wake(start, 1'b1, "power-up");
        go_to(LOW_PASS);
        go_to_code(RESET_CODE);
        $display("  tap_short high for %0d clk cycles, ready %0d cycles later",
                 $rtoi((tap_fall_time - tap_rise_time) / PERIOD_NS), $rtoi((ready_rise_time - tap_fall_time) / PERIOD_NS));
        end_group;

        // Run the mode cases away from the reset code
        go_to_code(MODE_CODE);

        start_group("mode changes in both orders and staying put");
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 4; j++)
                change(i[1:0], j[1:0]);
        end_group;

        start_group("two-bit changes skewed 1 ns across a clk edge");
        for (int i = 0; i < 4; i++) begin
            from = i[1:0];
            to = ~from;
            skewed_change(from, to, 1);
            skewed_change(from, to, 0);
        end
        end_group;

        start_group("reset during a change");
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 4; j++)
                if (i != j)
                    for (int phase = 0; phase < 3; phase++) begin
                        reset_in_change(i[1:0], j[1:0], phase, LOW_PASS, 1'b0);
                        reset_in_change(i[1:0], j[1:0], phase, j[1:0], 1'b0);
                    end
        end_group;

        start_group("power-down during a change");
        wait_ready("before power-down");
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 4; j++)
                if (i != j)
                    for (int phase = 0; phase < 3; phase++)
                        reset_in_change(i[1:0], j[1:0], phase, j[1:0], 1'b1);
        end_group;

        start_group("tune code changes in both orders and staying put");
        for (int i = 0; i < 8; i++)
            for (int j = 0; j < 8; j++)
                code_change(i[2:0], j[2:0]);
        end_group;

        start_group("tune code changes skewed 1 ns across a clk edge");
        third_codes = 0;
        foreach (early_sets[k])
            for (int i = 0; i < 8; i++)
                for (int j = 0; j < 8; j++)
                    if (((i ^ j) & early_sets[k]) != 0 && ((i ^ j) & ~early_sets[k] & 7) != 0)
                        skewed_code_change(i[2:0], j[2:0], early_sets[k]);
        $display("  third codes seen on tune_on: %0d", third_codes);
        end_group;

        start_group("tune code changes during mode changes and mode changes during code changes");
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 4; j++)
                if (i != j)
                    for (int lag = -3; lag <= 3; lag++)
                        mode_and_code_change(i[1:0], j[1:0], 3'(i + 2 * j), ~3'(i + 2 * j), lag);
        end_group;

        start_group("reset during a code change");
        go_to(HIGH_PASS);
        for (int i = 0; i < 8; i++)
            for (int phase = 0; phase < 4; phase++) begin
                reset_in_code_change(i[2:0], ~i[2:0], phase, RESET_CODE, 1'b0);
                reset_in_code_change(i[2:0], ~i[2:0], phase, ~i[2:0], 1'b0);
            end
        end_group;

        start_group("power-down during a code change");
        wait_ready("before power-down");
        for (int i = 0; i < 8; i++)
            for (int phase = 0; phase < 4; phase++)
                reset_in_code_change(i[2:0], ~i[2:0], phase, ~i[2:0], 1'b1);
        end_group;

        start_group("wake-up after reset and power-down");
        for (int by_pd = 0; by_pd < 2; by_pd++)
            for (int i = 0; i < 4; i++)
                for (int in_count = 0; in_count < 2; in_count++)
                    wake_up(by_pd[0], i[1:0], 3'(2 * i + in_count), in_count[0]);
        end_group;

        start_group("power-down during reset");
        reset_and_power_down(1'b1, BAND_PASS, 3'd6);
        reset_and_power_down(1'b0, NOTCH, 3'd1);
        end_group;

        start_group("reset and power-down during the counts");
        interrupt_wake(1'b0, WAKE_CYCLES / 2, 2, HIGH_PASS, 3'd3);
        interrupt_wake(1'b1, WAKE_CYCLES / 2, 0, BAND_PASS, 3'd5);
        interrupt_wake(1'b1, TAP_FALL_EDGES + READY_CYCLES / 2, 3, NOTCH, 3'd0);
        interrupt_wake(1'b0, TAP_FALL_EDGES + READY_CYCLES / 2, 0, LOW_PASS, 3'd7);
        interrupt_wake(1'b1, READY_SETTLE_CYCLES, 0, HIGH_PASS, 3'd2);
        end_group;

        start_group("model output");

        // Step vin by 50 mV in low-pass at the mode code
        go_to(LOW_PASS);
        go_to_code(MODE_CODE);
        #3000;
        rest = out - vcm;
        vin_offset = 0.05;
        #11;
        early = out - vcm - rest;
        #3000;
        late = out - vcm - rest;
        $display("  low-pass step of 50 mV: %0.1f mV after 10 ns, %0.1f mV after 3 us", early * 1.0e3, late * 1.0e3);
        check(early < 0.3 * 0.05, "low-pass step reached out within 10 ns");
        check(late > 0.9 * GAIN * 0.05 && late < 1.1 * GAIN * 0.05, "low-pass step did not settle at out");

        // Hold the stepped output in power-down while vdd moves, then carry on from it
        @(posedge clk);
        #5;
        enter_reset(1'b1, "model in power-down");
        held_out = out;
        held_vcm = vcm;
        vdd = 1.1;
        #2000;
        check(out == held_out && vcm == held_vcm, "out or vcm moved in power-down");
        vdd = VDD;
        code_from = RESET_CODE;
        code_to = MODE_CODE;
        start = $realtime;
        leave_reset(1'b1);
        #2;
        early = out - held_out;
        #1000;
        late = out - held_out;
        $display("  out held at %0.1f mV in power-down, then %0.3f mV away after 2 ns and %0.3f mV after 1 us",
                 (held_out - held_vcm) * 1.0e3, early * 1.0e3, late * 1.0e3);
        check(early < 0.5e-3 && early > -0.5e-3 && late < 1.0e-3 && late > -1.0e-3,
              "model did not carry on from its state in power-down");
        repeat (READY_SETTLE_CYCLES - 50) @(posedge clk);
        #5;
        check_wake(start, 1'b1, "model in power-down");
        code_from = MODE_CODE;

        // Compare a tone at the mode code's f0 in low-pass and notch
        vin_offset = 0.0;
        tone_hz = F0_HZ * MODE_CODE_F0_RATIO;
        tone_amplitude = 0.02;
        #3000;
        tone_gain(low_pass_gain);
        go_to(NOTCH);
        #3000;
        tone_gain(notch_gain);
        $display("  gain at f0: %0.3f in low-pass, %0.3f in notch", low_pass_gain, notch_gain);
        check(low_pass_gain > 0.5 && low_pass_gain < 0.9, "low-pass gain at f0 out of range");
        check(notch_gain < 0.1, "notch does not attenuate f0");
        tone_amplitude = 0.0;
        go_to(LOW_PASS);
        end_group;

        $display("checks run: %0d in %0.1f us", checks, $realtime / 1000.0);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
