// sram16x16 real-number model
`timescale 1ns / 1ps

module sram16x16 #(
    // read access terms
    parameter real T_LAUNCH_NS = -1.0,
    parameter real T_WORDLINE_NS = -1.0,
    parameter real C_RBL_FF = -1.0,
    parameter real V_TRIP = -1.0,
    parameter real I_READ_UA = -1.0,
    parameter real T_TAP_FAST_NS = -1.0,
    parameter real T_TAP_LOW_NS = -1.0,
    parameter real T_SAE_Q_NS = -1.0,

    // input constraints of each mode
    parameter real T_SETUP_FAST_NS = -1.0,
    parameter real T_HOLD_FAST_NS = -1.0,
    parameter real T_CYCLE_FAST_NS = -1.0,
    parameter real T_SETUP_LOW_NS = -1.0,
    parameter real T_HOLD_LOW_NS = -1.0,
    parameter real T_CYCLE_LOW_NS = -1.0
) (
    input  logic        CLK,
    input  logic        EN,
    input  logic        WE,
    input  logic        MODE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  wire real    VDD
);

    localparam real VDD_LOW_MIN = 1.35;
    localparam real VDD_FAST_MIN = 1.62;
    localparam real VDD_MAX = 1.98;

    logic [15:0] memory [16];
    logic        ready = 1'b0;
    logic        last_en = 1'bx;
    logic        last_we = 1'bx;
    logic [3:0]  last_address = 'x;
    logic        mode_error = 1'b0;
    int unsigned read_token = 0;
    real         last_clk = -1.0e9;
    real         last_input = -1.0e9;
    real         last_data = -1.0e9;

    initial Q = 'x;

    // refuse a run with a missing parameter
    initial begin
        if (T_LAUNCH_NS < 0 || T_WORDLINE_NS < 0 || C_RBL_FF <= 0 || V_TRIP <= 0 ||
            I_READ_UA <= 0 || T_TAP_FAST_NS < 0 || T_TAP_LOW_NS < 0 || T_SAE_Q_NS < 0 ||
            T_SETUP_FAST_NS < 0 || T_HOLD_FAST_NS < 0 || T_CYCLE_FAST_NS <= 0 ||
            T_SETUP_LOW_NS < 0 || T_HOLD_LOW_NS < 0 || T_CYCLE_LOW_NS <= 0)
            $fatal(1, "sram16x16: a timing parameter is not set");
    end

    // read access, term by term
    function automatic real bitline_ns(real supply);
        return C_RBL_FF * (supply - V_TRIP) / I_READ_UA;
    endfunction

    function automatic real access_ns(logic mode, real supply);
        return T_LAUNCH_NS + T_WORDLINE_NS + bitline_ns(supply) +
               (mode ? T_TAP_FAST_NS : T_TAP_LOW_NS) + T_SAE_Q_NS;
    endfunction

    function automatic real setup_ns(logic mode);
        return mode ? T_SETUP_FAST_NS : T_SETUP_LOW_NS;
    endfunction

    function automatic real hold_ns(logic mode);
        return mode ? T_HOLD_FAST_NS : T_HOLD_LOW_NS;
    endfunction

    function automatic real cycle_ns(logic mode);
        return mode ? T_CYCLE_FAST_NS : T_CYCLE_LOW_NS;
    endfunction

    function automatic logic supply_fits(logic mode, real supply);
        return supply >= (mode ? VDD_FAST_MIN : VDD_LOW_MIN) && supply <= VDD_MAX;
    endfunction

    // put Q out after the access, unless a later event has claimed it
    task automatic deliver(int unsigned token, logic [15:0] value, real delay);
        fork
            begin
                #(delay);
                if (token == read_token)
                    Q = value;
            end
        join_none
    endtask

    // a write whose address may be wrong leaves the word, or every word, unknown
    task automatic spoil_word(logic [3:0] address);
        if ($isunknown(address))
            for (int word = 0; word < 16; word++)
                memory[word] = 'x;
        else
            memory[address] = 'x;
    endtask

    task automatic spoil_output(string reason);
        $display("%0.3f ns sram16x16 error: %s", $realtime, reason);
        read_token++;
        Q = 'x;
    endtask

    // input changes for the setup and hold checks
    always @(A or EN or WE) begin
        last_input = $realtime;
        if (last_en !== 1'b0 && $realtime - last_clk < hold_ns(MODE) && $realtime > last_clk) begin
            if (last_we !== 1'b0) begin
                spoil_word(last_address);
                spoil_word(A);
            end
            spoil_output("hold time of A, EN or WE violated");
        end
    end

    always @(D) begin
        last_data = $realtime;
        if (last_en === 1'b1 && WE === 1'b1)
            if ($realtime - last_clk < hold_ns(MODE) && $realtime > last_clk) begin
                memory[A] = 'x;
                spoil_output("hold time of D violated in a write");
            end
    end

    // MODE only while idle for a whole cycle, and fast mode only at its supply
    always @(MODE) begin
        if (ready && (EN !== 1'b0 || last_en !== 1'b0))
            spoil_output("MODE changed outside an idle cycle");
        if (MODE === 1'b1 && VDD < VDD_FAST_MIN) begin
            mode_error = 1'b1;
            spoil_output("MODE is 1 below 1.62 V");
        end else
            mode_error = 1'b0;
    end

    always @(VDD) begin
        if (MODE === 1'b1 && VDD < VDD_FAST_MIN) begin
            mode_error = 1'b1;
            spoil_output("MODE is 1 below 1.62 V");
        end else
            mode_error = 1'b0;
    end

    // one access at each rising edge
    always @(posedge CLK) begin
        logic access;
        logic violation;
        real now;

        now = $realtime;
        violation = 1'b0;

        // an input that moved inside the setup window makes the cycle's kind unknown too
        if (now - last_input < setup_ns(MODE) && ready) begin
            $display("%0.3f ns sram16x16 error: setup time of A, EN or WE violated", now);
            violation = 1'b1;
        end
        access = (EN !== 1'b0) || violation;
        if (EN !== 1'b0 && WE !== 1'b0 && now - last_data < setup_ns(MODE)) begin
            $display("%0.3f ns sram16x16 error: setup time of D violated", now);
            violation = 1'b1;
        end
        if (last_en !== 1'b0 && now - last_clk < cycle_ns(MODE)) begin
            $display("%0.3f ns sram16x16 error: cycle shorter than %0.2f ns after an access", now,
                     cycle_ns(MODE));
            violation = 1'b1;
        end

        if (!ready) begin
            if (EN === 1'b0)
                ready = 1'b1;
            else
                spoil_output("access before the idle cycle that follows power-up");
            if (EN !== 1'b0 && WE !== 1'b0)
                for (int word = 0; word < 16; word++)
                    memory[word] = 'x;
        end else if (access) begin
            if (mode_error || !supply_fits(MODE, VDD))
                violation = 1'b1;

            // write, whole word, Q held
            if (WE !== 1'b0) begin
                if (violation || $isunknown(A) || $isunknown(EN) || $isunknown(WE)) begin
                    spoil_word(A);
                    if (violation)
                        $display("%0.3f ns sram16x16 error: write of word %0d lost", now, A);
                end else
                    memory[A] = D;
            end

            // read, Q after the access time
            else if (violation || $isunknown(A) || $isunknown(EN))
                spoil_output("read with an unknown input or outside its conditions");
            else begin
                read_token++;
                deliver(read_token, memory[A], access_ns(MODE, VDD));
            end
        end

        last_en = access ? (EN === 1'b0 ? 1'bx : EN) : 1'b0;
        last_we = WE;
        last_address = A;
        last_clk = now;
    end

endmodule
