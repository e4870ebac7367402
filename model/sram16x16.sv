// sram16x16 real-number model
`timescale 1ns / 1ps

module sram16x16 #(
    // temperature of the simulation
    parameter real TEMP_C = -1000.0,

    // Read access terms of fast mode, each at the mode's lowest (VMIN) and top (VMAX) supply, at the cold
    // and at the hot end of its temperature range.
    parameter real T_LAUNCH_FAST_VMIN_COLD_NS = -1.0,
    parameter real T_LAUNCH_FAST_VMAX_COLD_NS = -1.0,
    parameter real T_LAUNCH_FAST_VMIN_HOT_NS = -1.0,
    parameter real T_LAUNCH_FAST_VMAX_HOT_NS = -1.0,
    parameter real T_WORDLINE_FAST_VMIN_COLD_NS = -1.0,
    parameter real T_WORDLINE_FAST_VMAX_COLD_NS = -1.0,
    parameter real T_WORDLINE_FAST_VMIN_HOT_NS = -1.0,
    parameter real T_WORDLINE_FAST_VMAX_HOT_NS = -1.0,
    parameter real C_RBL_FAST_VMIN_COLD_FF = -1.0,
    parameter real C_RBL_FAST_VMAX_COLD_FF = -1.0,
    parameter real C_RBL_FAST_VMIN_HOT_FF = -1.0,
    parameter real C_RBL_FAST_VMAX_HOT_FF = -1.0,
    parameter real V_TRIP_FAST_VMIN_COLD = -1.0,
    parameter real V_TRIP_FAST_VMAX_COLD = -1.0,
    parameter real V_TRIP_FAST_VMIN_HOT = -1.0,
    parameter real V_TRIP_FAST_VMAX_HOT = -1.0,
    parameter real I_READ_FAST_VMIN_COLD_UA = -1.0,
    parameter real I_READ_FAST_VMAX_COLD_UA = -1.0,
    parameter real I_READ_FAST_VMIN_HOT_UA = -1.0,
    parameter real I_READ_FAST_VMAX_HOT_UA = -1.0,
    parameter real T_TAP_FAST_VMIN_COLD_NS = -1.0,
    parameter real T_TAP_FAST_VMAX_COLD_NS = -1.0,
    parameter real T_TAP_FAST_VMIN_HOT_NS = -1.0,
    parameter real T_TAP_FAST_VMAX_HOT_NS = -1.0,
    parameter real T_SAE_Q_FAST_VMIN_COLD_NS = -1.0,
    parameter real T_SAE_Q_FAST_VMAX_COLD_NS = -1.0,
    parameter real T_SAE_Q_FAST_VMIN_HOT_NS = -1.0,
    parameter real T_SAE_Q_FAST_VMAX_HOT_NS = -1.0,

    // read access terms of low-voltage mode
    parameter real T_LAUNCH_LOW_VMIN_COLD_NS = -1.0,
    parameter real T_LAUNCH_LOW_VMAX_COLD_NS = -1.0,
    parameter real T_LAUNCH_LOW_VMIN_HOT_NS = -1.0,
    parameter real T_LAUNCH_LOW_VMAX_HOT_NS = -1.0,
    parameter real T_WORDLINE_LOW_VMIN_COLD_NS = -1.0,
    parameter real T_WORDLINE_LOW_VMAX_COLD_NS = -1.0,
    parameter real T_WORDLINE_LOW_VMIN_HOT_NS = -1.0,
    parameter real T_WORDLINE_LOW_VMAX_HOT_NS = -1.0,
    parameter real C_RBL_LOW_VMIN_COLD_FF = -1.0,
    parameter real C_RBL_LOW_VMAX_COLD_FF = -1.0,
    parameter real C_RBL_LOW_VMIN_HOT_FF = -1.0,
    parameter real C_RBL_LOW_VMAX_HOT_FF = -1.0,
    parameter real V_TRIP_LOW_VMIN_COLD = -1.0,
    parameter real V_TRIP_LOW_VMAX_COLD = -1.0,
    parameter real V_TRIP_LOW_VMIN_HOT = -1.0,
    parameter real V_TRIP_LOW_VMAX_HOT = -1.0,
    parameter real I_READ_LOW_VMIN_COLD_UA = -1.0,
    parameter real I_READ_LOW_VMAX_COLD_UA = -1.0,
    parameter real I_READ_LOW_VMIN_HOT_UA = -1.0,
    parameter real I_READ_LOW_VMAX_HOT_UA = -1.0,
    parameter real T_TAP_LOW_VMIN_COLD_NS = -1.0,
    parameter real T_TAP_LOW_VMAX_COLD_NS = -1.0,
    parameter real T_TAP_LOW_VMIN_HOT_NS = -1.0,
    parameter real T_TAP_LOW_VMAX_HOT_NS = -1.0,
    parameter real T_SAE_Q_LOW_VMIN_COLD_NS = -1.0,
    parameter real T_SAE_Q_LOW_VMAX_COLD_NS = -1.0,
    parameter real T_SAE_Q_LOW_VMIN_HOT_NS = -1.0,
    parameter real T_SAE_Q_LOW_VMAX_HOT_NS = -1.0,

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

    // ranges of the modes; low-voltage mode also reads, more slowly, at fast-mode supplies
    localparam real VDD_LOW_MIN = 1.35;
    localparam real VDD_LOW_MAX = 1.45;
    localparam real VDD_FAST_MIN = 1.62;
    localparam real VDD_MAX = 1.98;
    localparam real TEMP_LOW_COLD = 0.0;
    localparam real TEMP_LOW_HOT = 70.0;
    localparam real TEMP_FAST_COLD = -20.0;
    localparam real TEMP_FAST_HOT = 85.0;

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
    function automatic logic measured(real vmin_cold, real vmax_cold, real vmin_hot, real vmax_hot);
        return vmin_cold > 0 && vmax_cold > 0 && vmin_hot > 0 && vmax_hot > 0;
    endfunction

    initial begin
        if (TEMP_C < -273.0)
            $fatal(1, "sram16x16: TEMP_C is not set");
        if (!measured(T_LAUNCH_FAST_VMIN_COLD_NS, T_LAUNCH_FAST_VMAX_COLD_NS, T_LAUNCH_FAST_VMIN_HOT_NS, T_LAUNCH_FAST_VMAX_HOT_NS) ||
            !measured(T_WORDLINE_FAST_VMIN_COLD_NS, T_WORDLINE_FAST_VMAX_COLD_NS, T_WORDLINE_FAST_VMIN_HOT_NS, T_WORDLINE_FAST_VMAX_HOT_NS) ||
            !measured(C_RBL_FAST_VMIN_COLD_FF, C_RBL_FAST_VMAX_COLD_FF, C_RBL_FAST_VMIN_HOT_FF, C_RBL_FAST_VMAX_HOT_FF) ||
            !measured(V_TRIP_FAST_VMIN_COLD, V_TRIP_FAST_VMAX_COLD, V_TRIP_FAST_VMIN_HOT, V_TRIP_FAST_VMAX_HOT) ||
            !measured(I_READ_FAST_VMIN_COLD_UA, I_READ_FAST_VMAX_COLD_UA, I_READ_FAST_VMIN_HOT_UA, I_READ_FAST_VMAX_HOT_UA) ||
            !measured(T_TAP_FAST_VMIN_COLD_NS, T_TAP_FAST_VMAX_COLD_NS, T_TAP_FAST_VMIN_HOT_NS, T_TAP_FAST_VMAX_HOT_NS) ||
            !measured(T_SAE_Q_FAST_VMIN_COLD_NS, T_SAE_Q_FAST_VMAX_COLD_NS, T_SAE_Q_FAST_VMIN_HOT_NS, T_SAE_Q_FAST_VMAX_HOT_NS) ||
            !measured(T_LAUNCH_LOW_VMIN_COLD_NS, T_LAUNCH_LOW_VMAX_COLD_NS, T_LAUNCH_LOW_VMIN_HOT_NS, T_LAUNCH_LOW_VMAX_HOT_NS) ||
            !measured(T_WORDLINE_LOW_VMIN_COLD_NS, T_WORDLINE_LOW_VMAX_COLD_NS, T_WORDLINE_LOW_VMIN_HOT_NS, T_WORDLINE_LOW_VMAX_HOT_NS) ||
            !measured(C_RBL_LOW_VMIN_COLD_FF, C_RBL_LOW_VMAX_COLD_FF, C_RBL_LOW_VMIN_HOT_FF, C_RBL_LOW_VMAX_HOT_FF) ||
            !measured(V_TRIP_LOW_VMIN_COLD, V_TRIP_LOW_VMAX_COLD, V_TRIP_LOW_VMIN_HOT, V_TRIP_LOW_VMAX_HOT) ||
            !measured(I_READ_LOW_VMIN_COLD_UA, I_READ_LOW_VMAX_COLD_UA, I_READ_LOW_VMIN_HOT_UA, I_READ_LOW_VMAX_HOT_UA) ||
            !measured(T_TAP_LOW_VMIN_COLD_NS, T_TAP_LOW_VMAX_COLD_NS, T_TAP_LOW_VMIN_HOT_NS, T_TAP_LOW_VMAX_HOT_NS) ||
            !measured(T_SAE_Q_LOW_VMIN_COLD_NS, T_SAE_Q_LOW_VMAX_COLD_NS, T_SAE_Q_LOW_VMIN_HOT_NS, T_SAE_Q_LOW_VMAX_HOT_NS) ||
            T_SETUP_FAST_NS < 0 || T_HOLD_FAST_NS < 0 || T_CYCLE_FAST_NS <= 0 ||
            T_SETUP_LOW_NS < 0 || T_HOLD_LOW_NS < 0 || T_CYCLE_LOW_NS <= 0)
            $fatal(1, "sram16x16: a timing parameter is not set");
    end

    // where the supply and temperature lie in the mode's range, held at its ends
    function automatic real share(real value, real low, real high);
        real fraction;
        fraction = (value - low) / (high - low);
        return fraction < 0.0 ? 0.0 : (fraction > 1.0 ? 1.0 : fraction);
    endfunction

    function automatic real supply_share(logic mode, real supply);
        return mode ? share(supply, VDD_FAST_MIN, VDD_MAX) : share(supply, VDD_LOW_MIN, VDD_LOW_MAX);
    endfunction

    function automatic real temp_share(logic mode);
        return mode ? share(TEMP_C, TEMP_FAST_COLD, TEMP_FAST_HOT) : share(TEMP_C, TEMP_LOW_COLD, TEMP_LOW_HOT);
    endfunction

    // a quantity between its values at the four ends, linear in supply and then in temperature
    function automatic real between(real vmin_cold, real vmax_cold, real vmin_hot, real vmax_hot,
                                    logic mode, real supply);
        real along, cold, hot;
        along = supply_share(mode, supply);
        cold = vmin_cold + along * (vmax_cold - vmin_cold);
        hot = vmin_hot + along * (vmax_hot - vmin_hot);
        return cold + temp_share(mode) * (hot - cold);
    endfunction

    // A delay is interpolated in its rate, because a gate's drive grows about linearly with the supply
    // over each mode's range, so its delay falls as one over the supply's overdrive.
    function automatic real delay(real vmin_cold, real vmax_cold, real vmin_hot, real vmax_hot,
                                  logic mode, real supply);
        return 1.0 / between(1.0 / vmin_cold, 1.0 / vmax_cold, 1.0 / vmin_hot, 1.0 / vmax_hot, mode, supply);
    endfunction

    // read access, term by term
    function automatic real launch_ns(logic mode, real supply);
        return mode ? delay(T_LAUNCH_FAST_VMIN_COLD_NS, T_LAUNCH_FAST_VMAX_COLD_NS, T_LAUNCH_FAST_VMIN_HOT_NS,
                            T_LAUNCH_FAST_VMAX_HOT_NS, mode, supply)
                    : delay(T_LAUNCH_LOW_VMIN_COLD_NS, T_LAUNCH_LOW_VMAX_COLD_NS, T_LAUNCH_LOW_VMIN_HOT_NS,
                            T_LAUNCH_LOW_VMAX_HOT_NS, mode, supply);
    endfunction

    function automatic real wordline_ns(logic mode, real supply);
        return mode ? delay(T_WORDLINE_FAST_VMIN_COLD_NS, T_WORDLINE_FAST_VMAX_COLD_NS, T_WORDLINE_FAST_VMIN_HOT_NS,
                            T_WORDLINE_FAST_VMAX_HOT_NS, mode, supply)
                    : delay(T_WORDLINE_LOW_VMIN_COLD_NS, T_WORDLINE_LOW_VMAX_COLD_NS, T_WORDLINE_LOW_VMIN_HOT_NS,
                            T_WORDLINE_LOW_VMAX_HOT_NS, mode, supply);
    endfunction

    function automatic real c_rbl_ff(logic mode, real supply);
        return mode ? between(C_RBL_FAST_VMIN_COLD_FF, C_RBL_FAST_VMAX_COLD_FF, C_RBL_FAST_VMIN_HOT_FF,
                              C_RBL_FAST_VMAX_HOT_FF, mode, supply)
                    : between(C_RBL_LOW_VMIN_COLD_FF, C_RBL_LOW_VMAX_COLD_FF, C_RBL_LOW_VMIN_HOT_FF,
                              C_RBL_LOW_VMAX_HOT_FF, mode, supply);
    endfunction

    function automatic real v_trip(logic mode, real supply);
        return mode ? between(V_TRIP_FAST_VMIN_COLD, V_TRIP_FAST_VMAX_COLD, V_TRIP_FAST_VMIN_HOT,
                              V_TRIP_FAST_VMAX_HOT, mode, supply)
                    : between(V_TRIP_LOW_VMIN_COLD, V_TRIP_LOW_VMAX_COLD, V_TRIP_LOW_VMIN_HOT,
                              V_TRIP_LOW_VMAX_HOT, mode, supply);
    endfunction

    function automatic real i_read_ua(logic mode, real supply);
        return mode ? between(I_READ_FAST_VMIN_COLD_UA, I_READ_FAST_VMAX_COLD_UA, I_READ_FAST_VMIN_HOT_UA,
                              I_READ_FAST_VMAX_HOT_UA, mode, supply)
                    : between(I_READ_LOW_VMIN_COLD_UA, I_READ_LOW_VMAX_COLD_UA, I_READ_LOW_VMIN_HOT_UA,
                              I_READ_LOW_VMAX_HOT_UA, mode, supply);
    endfunction

    function automatic real tap_ns(logic mode, real supply);
        return mode ? delay(T_TAP_FAST_VMIN_COLD_NS, T_TAP_FAST_VMAX_COLD_NS, T_TAP_FAST_VMIN_HOT_NS,
                            T_TAP_FAST_VMAX_HOT_NS, mode, supply)
                    : delay(T_TAP_LOW_VMIN_COLD_NS, T_TAP_LOW_VMAX_COLD_NS, T_TAP_LOW_VMIN_HOT_NS,
                            T_TAP_LOW_VMAX_HOT_NS, mode, supply);
    endfunction

    function automatic real sae_q_ns(logic mode, real supply);
        return mode ? delay(T_SAE_Q_FAST_VMIN_COLD_NS, T_SAE_Q_FAST_VMAX_COLD_NS, T_SAE_Q_FAST_VMIN_HOT_NS,
                            T_SAE_Q_FAST_VMAX_HOT_NS, mode, supply)
                    : delay(T_SAE_Q_LOW_VMIN_COLD_NS, T_SAE_Q_LOW_VMAX_COLD_NS, T_SAE_Q_LOW_VMIN_HOT_NS,
                            T_SAE_Q_LOW_VMAX_HOT_NS, mode, supply);
    endfunction

    function automatic real bitline_ns(logic mode, real supply);
        return c_rbl_ff(mode, supply) * (supply - v_trip(mode, supply)) / i_read_ua(mode, supply);
    endfunction

    function automatic real access_ns(logic mode, real supply);
        return launch_ns(mode, supply) + wordline_ns(mode, supply) + bitline_ns(mode, supply) +
               tap_ns(mode, supply) + sae_q_ns(mode, supply);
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

    function automatic logic conditions_fit(logic mode, real supply);
        return supply >= (mode ? VDD_FAST_MIN : VDD_LOW_MIN) && supply <= VDD_MAX &&
               TEMP_C >= TEMP_FAST_COLD && TEMP_C <= TEMP_FAST_HOT;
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
            if (mode_error || !conditions_fit(MODE, VDD))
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
