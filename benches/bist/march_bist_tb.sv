// March C- controller testbench around the macro model
`timescale 1ns / 1ps

module march_bist_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real VDD = 1.8;

    // Clock to output of the controller's registers plus wire, a round figure of this bench.
    localparam real OUTPUT_DELAY_NS = 1.0;

    // Start and reset change this long after a rising edge, away from both clock edges.
    localparam real INPUT_DELAY_NS = 2.5;

    localparam int OPERATIONS = 160;
    localparam int DONE_LIMIT = 170;
    localparam int WATCHDOG = 400;

    typedef enum {
        NO_FAULT,
        STUCK_AT,
        COUPLING_INVERT,
        COUPLING_SET
    } fault_t;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        reset_n = 1'bx;
    logic        start = 1'bx;
    real         supply = VDD;

    wire         done;
    wire         fail;
    wire         sram_en;
    wire         sram_we;
    wire  [3:0]  sram_a;
    wire  [15:0] sram_d;
    wire  [15:0] sram_q;

    wire         pin_en;
    wire         pin_we;
    wire  [3:0]  pin_a;
    wire  [15:0] pin_d;

    int          failures = 0;
    int          reset_unknowns = 0;

    // free-running clock, started while reset is asserted
    always begin
        #(PERIOD_NS / 2);
        if (clock_on)
            clk = ~clk;
    end

    march_bist u_bist (
        .clk(clk),
        .reset_n(reset_n),
        .start(start),
        .done(done),
        .fail(fail),
        .sram_en(sram_en),
        .sram_we(sram_we),
        .sram_a(sram_a),
        .sram_d(sram_d),
        .sram_q(sram_q)
    );

    assign #(OUTPUT_DELAY_NS) pin_en = sram_en;
    assign #(OUTPUT_DELAY_NS) pin_we = sram_we;
    assign #(OUTPUT_DELAY_NS) pin_a = sram_a;
    assign #(OUTPUT_DELAY_NS) pin_d = sram_d;

    // The read terms are the architecture's fast-mode timing budget (ss, 1.62 V, hot), not measurements, and
    // the same at every end of each mode's range. The bitline term is 20 fF over 0.6 V at 20 uA, so 0.6 ns at
    // 1.62 V and 0.78 ns at 1.8 V. Setup, hold and cycle are round assumptions of this bench.
    sram16x16 #(
        .TEMP_C(85.0),
        .T_LAUNCH_FAST_VMIN_COLD_NS(1.2), .T_LAUNCH_FAST_VMAX_COLD_NS(1.2), .T_LAUNCH_FAST_VMIN_HOT_NS(1.2), .T_LAUNCH_FAST_VMAX_HOT_NS(1.2),
        .T_WORDLINE_FAST_VMIN_COLD_NS(0.4), .T_WORDLINE_FAST_VMAX_COLD_NS(0.4), .T_WORDLINE_FAST_VMIN_HOT_NS(0.4), .T_WORDLINE_FAST_VMAX_HOT_NS(0.4),
        .C_RBL_FAST_VMIN_COLD_FF(20.0), .C_RBL_FAST_VMAX_COLD_FF(20.0), .C_RBL_FAST_VMIN_HOT_FF(20.0), .C_RBL_FAST_VMAX_HOT_FF(20.0),
        .V_TRIP_FAST_VMIN_COLD(1.02), .V_TRIP_FAST_VMAX_COLD(1.02), .V_TRIP_FAST_VMIN_HOT(1.02), .V_TRIP_FAST_VMAX_HOT(1.02),
        .I_READ_FAST_VMIN_COLD_UA(20.0), .I_READ_FAST_VMAX_COLD_UA(20.0), .I_READ_FAST_VMIN_HOT_UA(20.0), .I_READ_FAST_VMAX_HOT_UA(20.0),
        .T_TAP_FAST_VMIN_COLD_NS(0.4), .T_TAP_FAST_VMAX_COLD_NS(0.4), .T_TAP_FAST_VMIN_HOT_NS(0.4), .T_TAP_FAST_VMAX_HOT_NS(0.4),
        .T_SAE_Q_FAST_VMIN_COLD_NS(0.5), .T_SAE_Q_FAST_VMAX_COLD_NS(0.5), .T_SAE_Q_FAST_VMIN_HOT_NS(0.5), .T_SAE_Q_FAST_VMAX_HOT_NS(0.5),
        .T_LAUNCH_LOW_VMIN_COLD_NS(1.2), .T_LAUNCH_LOW_VMAX_COLD_NS(1.2), .T_LAUNCH_LOW_VMIN_HOT_NS(1.2), .T_LAUNCH_LOW_VMAX_HOT_NS(1.2),
        .T_WORDLINE_LOW_VMIN_COLD_NS(0.4), .T_WORDLINE_LOW_VMAX_COLD_NS(0.4), .T_WORDLINE_LOW_VMIN_HOT_NS(0.4), .T_WORDLINE_LOW_VMAX_HOT_NS(0.4),
        .C_RBL_LOW_VMIN_COLD_FF(20.0), .C_RBL_LOW_VMAX_COLD_FF(20.0), .C_RBL_LOW_VMIN_HOT_FF(20.0), .C_RBL_LOW_VMAX_HOT_FF(20.0),
        .V_TRIP_LOW_VMIN_COLD(1.02), .V_TRIP_LOW_VMAX_COLD(1.02), .V_TRIP_LOW_VMIN_HOT(1.02), .V_TRIP_LOW_VMAX_HOT(1.02),
        .I_READ_LOW_VMIN_COLD_UA(20.0), .I_READ_LOW_VMAX_COLD_UA(20.0), .I_READ_LOW_VMIN_HOT_UA(20.0), .I_READ_LOW_VMAX_HOT_UA(20.0),
        .T_TAP_LOW_VMIN_COLD_NS(1.0), .T_TAP_LOW_VMAX_COLD_NS(1.0), .T_TAP_LOW_VMIN_HOT_NS(1.0), .T_TAP_LOW_VMAX_HOT_NS(1.0),
        .T_SAE_Q_LOW_VMIN_COLD_NS(0.5), .T_SAE_Q_LOW_VMAX_COLD_NS(0.5), .T_SAE_Q_LOW_VMIN_HOT_NS(0.5), .T_SAE_Q_LOW_VMAX_HOT_NS(0.5),
        .T_SETUP_FAST_NS(0.5),
        .T_HOLD_FAST_NS(0.3),
        .T_CYCLE_FAST_NS(10.0),
        .T_SETUP_LOW_NS(1.0),
        .T_HOLD_LOW_NS(0.5),
        .T_CYCLE_LOW_NS(25.0)
    ) u_macro (
        .CLK(clk),
        .EN(pin_en),
        .WE(pin_we),
        .MODE(1'b1),
        .A(pin_a),
        .D(pin_d),
        .Q(sram_q),
        .VDD(supply)
    );

    // expected operations at the macro's pins
    logic        expected_write [OPERATIONS];
    logic [3:0]  expected_address [OPERATIONS];
    logic        expected_value [OPERATIONS];
    int          expected_count = 0;

    task automatic expect_operation(input logic write, input int address, input logic value);
        expected_write[expected_count] = write;
        expected_address[expected_count] = address[3:0];
        expected_value[expected_count] = value;
        expected_count++;
    endtask

    task automatic expect_element(input logic down, input string operations);
        int address;
        for (int step = 0; step < 16; step++) begin
            address = down ? 15 - step : step;
            for (int index = 0; index < operations.len(); index += 2)
                expect_operation(operations[index] == "w", address, operations[index + 1] == "1");
        end
    endtask

    initial begin
        expect_element(1'b0, "w0");
        expect_element(1'b0, "r0w1");
        expect_element(1'b0, "r1w0");
        expect_element(1'b1, "r0w1");
        expect_element(1'b1, "r1w0");
        expect_element(1'b0, "r0");
    end

    // record the accesses the macro samples
    logic counting = 1'b0;
    int   accesses = 0;
    int   sequence_errors = 0;
    int   unknown_cycles = 0;

    // count unknown bits bit by bit
    function automatic int unknown_bits(input logic [23:0] value);
        int count;
        count = 0;
        for (int index = 0; index < 24; index++)
            if (value[index] !== 1'b0 && value[index] !== 1'b1)
                count++;
        return count;
    endfunction

    always @(posedge clk) begin
        if (counting && pin_en !== 1'b0) begin
            if (accesses >= OPERATIONS || unknown_bits({pin_en, pin_we, pin_a}) > 0 ||
                pin_we !== expected_write[accesses] || pin_a !== expected_address[accesses] ||
                (pin_we && pin_d !== {16{expected_value[accesses]}})) begin
                if (sequence_errors == 0)
                    $display("bist: first access out of sequence is number %0d (we %b a %0d d %h)",
                             accesses, pin_we, pin_a, pin_d);
                sequence_errors++;
            end
            accesses++;
        end
    end

    // watch the controller's outputs after each launch
    always @(negedge clk) begin
        #(OUTPUT_DELAY_NS);
        if (counting && unknown_bits({done, fail, sram_en, sram_we, sram_a, sram_d}) > 0)
            unknown_cycles++;
    end

    // inject the run's fault into the model's storage
    // Each step runs 1 ns after a rising edge, after the model's write and before the next read.
    fault_t fault = NO_FAULT;
    int     fault_word;
    int     fault_bit;
    logic   fault_value;
    int     victim_word;
    int     victim_bit;
    logic   aggressor_rise;
    logic   last_aggressor;

    task automatic apply_fault();
        logic aggressor;
        case (fault)
            STUCK_AT:
                u_macro.memory[fault_word][fault_bit] = fault_value;
            COUPLING_INVERT, COUPLING_SET: begin
                aggressor = u_macro.memory[fault_word][fault_bit];
                if (last_aggressor === !aggressor_rise && aggressor === aggressor_rise) begin
                    if (fault == COUPLING_INVERT)
                        u_macro.memory[victim_word][victim_bit] = !u_macro.memory[victim_word][victim_bit];
                    else
                        u_macro.memory[victim_word][victim_bit] = fault_value;
                end
                last_aggressor = aggressor;
            end
            default: ;
        endcase
    endtask

    always @(posedge clk) begin
        #1.0;
        apply_fault();
    end

    // check the controller's idle outputs
    task automatic check_idle(input string moment);
        logic [23:0] outputs;
        int unknown;
        outputs = {done, fail, sram_en, sram_we, sram_a, sram_d};
        unknown = unknown_bits(outputs);
        reset_unknowns += unknown;
        if (unknown > 0)
            $display("bist reset: %s, %0d unknown output bits", moment, unknown);
        else if (done !== 1'b0 || fail !== 1'b0 || sram_en !== 1'b0 || sram_we !== 1'b0) begin
            $display("bist reset: %s, not idle (done %b fail %b en %b we %b)", moment, done, fail,
                     sram_en, sram_we);
            failures++;
        end else
            $display("bist reset: %s, outputs known and idle", moment);
    endtask

    task automatic after_edges(input int edges);
        repeat (edges)
            @(posedge clk);
        #(INPUT_DELAY_NS);
    endtask

    // apply reset with start unknown, and release it with start low
    task automatic reset_controller(input string moment);
        start = 1'bx;
        reset_n = 1'b0;
        #0.1;
        check_idle({moment, ", reset asserted"});
        after_edges(2);
        check_idle({moment, ", two cycles into reset"});
        start = 1'b0;
        after_edges(1);
        reset_n = 1'b1;
        #0.1;
        check_idle({moment, ", reset released"});
        after_edges(1);
        check_idle({moment, ", one cycle after release"});
        after_edges(3);
        check_idle({moment, ", four cycles after release"});
    endtask

    // run March C- once and check what the controller reports
    task automatic run_march(input string name, input logic expect_fail);
        int cycles;
        int run_failures;

        run_failures = 0;
        accesses = 0;
        sequence_errors = 0;
        unknown_cycles = 0;
        last_aggressor = 1'bx;
        apply_fault();

        start = 1'b1;
        after_edges(1);
        start = 1'b0;
        counting = 1'b1;
        cycles = 0;
        while (done !== 1'b1 && cycles < WATCHDOG) begin
            @(posedge clk);
            #0.1;
            cycles++;
        end
        after_edges(2);
        counting = 1'b0;

        if (done !== 1'b1 || cycles > DONE_LIMIT) begin
            $display("bist %s: done is %b after %0d cycles, limit %0d", name, done, cycles, DONE_LIMIT);
            run_failures++;
        end
        if (fail !== expect_fail) begin
            $display("bist %s: fail is %b, expected %b", name, fail, expect_fail);
            run_failures++;
        end
        if (accesses != OPERATIONS || sequence_errors > 0) begin
            $display("bist %s: %0d accesses, %0d out of sequence", name, accesses, sequence_errors);
            run_failures++;
        end
        if (unknown_cycles > 0) begin
            $display("bist %s: outputs unknown in %0d cycles", name, unknown_cycles);
            run_failures++;
        end
        if (sram_en !== 1'b0) begin
            $display("bist %s: EN is %b after done", name, sram_en);
            run_failures++;
        end

        if (run_failures == 0)
            $display("bist %s: done after %0d cycles, fail %b, %0d accesses, as expected", name,
                     cycles, fail, accesses);
        else
            $display("bist %s: done after %0d cycles, fail %b, %0d accesses, %0d checks failed", name,
                     cycles, fail, accesses, run_failures);
        failures += run_failures;

        fault = NO_FAULT;
        reset_controller(name);
    endtask

    task automatic stuck_at(input int word, input int bit_index, input logic value);
        fault = STUCK_AT;
        fault_word = word;
        fault_bit = bit_index;
        fault_value = value;
    endtask

    task automatic coupling(input fault_t kind, input int aggressor_word, input int aggressor_bit,
                            input logic rise, input int word, input int bit_index, input logic value);
        fault = kind;
        fault_word = aggressor_word;
        fault_bit = aggressor_bit;
        aggressor_rise = rise;
        victim_word = word;
        victim_bit = bit_index;
        fault_value = value;
    endtask

    initial begin
        // hold every input unknown, then reset before the first clock edge
        #(2 * PERIOD_NS);
        reset_n = 1'b0;
        #0.1;
        check_idle("power-up, reset asserted before the clock");
        clock_on = 1'b1;
        reset_controller("power-up");

        // interrupt a run with a reset
        start = 1'b1;
        after_edges(1);
        start = 1'b0;
        after_edges(50);
        if (sram_en !== 1'b1) begin
            $display("bist reset: EN is %b fifty cycles into a run", sram_en);
            failures++;
        end
        reset_controller("mid-run");

        run_march("good model", 1'b0);

        stuck_at(15, 3, 1'b0);
        run_march("word 15 bit 3 stuck at 0", 1'b1);

        stuck_at(15, 12, 1'b1);
        run_march("word 15 bit 12 stuck at 1", 1'b1);

        coupling(COUPLING_INVERT, 2, 7, 1'b1, 11, 7, 1'bx);
        run_march("word 2 bit 7 rising inverts word 11 bit 7", 1'b1);

        coupling(COUPLING_SET, 13, 0, 1'b0, 4, 0, 1'b1);
        run_march("word 13 bit 0 falling sets word 4 bit 0", 1'b1);

        coupling(COUPLING_SET, 6, 10, 1'b1, 7, 5, 1'b0);
        run_march("word 6 bit 10 rising clears word 7 bit 5", 1'b1);

        coupling(COUPLING_INVERT, 9, 15, 1'b0, 8, 15, 1'bx);
        run_march("word 9 bit 15 falling inverts word 8 bit 15", 1'b1);

        $display("bist result failures=%0d reset_unknowns=%0d", failures, reset_unknowns);
        $finish;
    end

endmodule
