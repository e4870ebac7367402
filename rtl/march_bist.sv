// March C- self-test controller

module march_bist (
    input  logic        clk,
    // Asynchronous and active low. Release it away from the rising edge of clk, because the
    // release is not synchronised here.
    input  logic        reset_n,
    input  logic        start,
    output logic        done,
    output logic        fail,
    output logic        sram_en,
    output logic        sram_we,
    output logic [3:0]  sram_a,
    output logic [15:0] sram_d,
    input  logic [15:0] sram_q
);

    localparam logic [3:0] LAST_WORD = 4'd15;
    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    typedef enum logic [1:0] {
        IDLE,
        RUN,
        DRAIN,
        FINISHED
    } state_t;

    state_t     state;
    logic [2:0] element;
    logic [3:0] address;
    logic       second;
    logic       check_read;
    logic       check_value;
    logic       data_value;

    logic       down;
    logic       single;
    logic       op_write;
    logic       op_value;
    logic       element_end;
    logic       last_address;
    logic       mismatch;

    // decode the current operation
    // elements: up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0
    always_comb begin
        down = (element == 3'd3) || (element == 3'd4);
        single = (element == 3'd0) || (element == LAST_ELEMENT);
        op_write = (element == 3'd0) || second;
        op_value = ((element == 3'd2) || (element == 3'd4)) ^ second;
        element_end = single || second;
        last_address = down ? (address == 4'd0) : (address == LAST_WORD);
    end

    // sequence the elements
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            element <= 3'd0;
            address <= 4'd0;
            second <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start) begin
                        state <= RUN;
                        element <= 3'd0;
                        address <= 4'd0;
                        second <= 1'b0;
                        done <= 1'b0;
                    end
                end

                RUN: begin
                    if (!element_end)
                        second <= 1'b1;
                    else begin
                        second <= 1'b0;
                        if (!last_address)
                            address <= down ? address - 4'd1 : address + 4'd1;
                        else if (element == LAST_ELEMENT)
                            state <= DRAIN;
                        else begin
                            element <= element + 3'd1;
                            address <= (element == 3'd2 || element == 3'd3) ? LAST_WORD : 4'd0;
                        end
                    end
                end

                // wait for the compare of the last read
                DRAIN: begin
                    state <= FINISHED;
                    done <= 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // compare each read one cycle after the macro samples it
    // Q changes only an access time after the read's edge, so it is stable at the next rising edge.
    // An unknown Q is written into fail rather than tested in an if, so that it shows.
    assign mismatch = |(sram_q ^ {16{check_value}});

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            check_read <= 1'b0;
            check_value <= 1'b0;
            fail <= 1'b0;
        end else begin
            check_read <= (state == RUN) && !op_write;
            check_value <= op_value;
            if ((state == IDLE || state == FINISHED) && start)
                fail <= 1'b0;
            else
                fail <= fail | (check_read & mismatch);
        end
    end

    // launch the macro's inputs on the falling edge
    // They then settle half a period before and after the rising edge at which the macro samples them.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sram_en <= 1'b0;
            sram_we <= 1'b0;
            sram_a <= 4'd0;
            data_value <= 1'b0;
        end else begin
            sram_en <= (state == RUN);
            sram_we <= (state == RUN) && op_write;
            sram_a <= address;
            data_value <= op_value;
        end
    end

    assign sram_d = {16{data_value}};

endmodule
