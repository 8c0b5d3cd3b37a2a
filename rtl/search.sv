module search (
    input  logic        refclk,
    input  logic        en,
    input  logic        fdiv,
    input  logic [12:0] target,
    input  logic        ovr,
    input  logic [4:0]  code_ovr,
    input  logic        short_window,
    output logic [4:0]  code,
    output logic        done,
    output logic [12:0] count,
    output logic        decided,
    output logic        window
);

    localparam logic [4:0] CODE_RESET = 5'd16;

    typedef enum logic [2:0] {
        START,
        SETTLE,
        WINDOW,
        READBACK,
        FINISHED
    } phase_t;

    logic run_n;
    assign run_n = en & ~ovr;

    // refclk domain
    logic        en_meta, en_sync;
    logic        short_mode;
    phase_t      phase;
    logic [9:0]  timer;
    logic [2:0]  step;
    logic [4:0]  code_reg;
    logic [12:0] count_first;
    logic        ack_meta, ack_sync;

    // fdiv domain
    logic        gate_meta, gate_sync, gate_last;
    logic [12:0] fcount;

    // decision on the count just read back
    logic        faster;
    logic [12:0] distance_first, distance_second;
    logic        last_step;
    logic [9:0]  window_last, settle_last;
    logic [4:0]  code_next;
    logic        pair_upper;

    assign faster = short_mode ? (fcount > target) : ({fcount, 2'b00} > {2'b00, target});
    assign distance_first  = (count_first > target) ? count_first - target : target - count_first;
    assign distance_second = (fcount > target) ? fcount - target : target - fcount;
    assign last_step   = short_mode ? (step == 3'd1) : (step == 3'd6);
    assign settle_last = short_mode ? 10'd0 : 10'd3;

    // tie keeps the lower code of the pair
    assign pair_upper = distance_second < distance_first;

    // sar bit under trial, counted from the top
    logic [4:0] trial_bit, above_bits, sar_next;
    assign trial_bit  = 5'b10000 >> step;
    assign above_bits = ~((trial_bit << 1) - 5'd1);
    assign sar_next   = (code_reg & above_bits) | (faster ? trial_bit : 5'd0) | (trial_bit >> 1);

    always_comb begin
        if (short_mode)
            code_next = (step == 3'd0) ? sar_next
                                       : (code_reg & 5'b10000) | (faster ? 5'b01111 : 5'd0);
        // a search that ends on 31 measures the pair 30 and 31
        else if (step == 3'd4)
            code_next = (sar_next == 5'd31) ? 5'd30 : sar_next;
        else if (step < 3'd4)
            code_next = sar_next;
        else if (step == 3'd5)
            code_next = code_reg + 5'd1;
        else
            code_next = pair_upper ? code_reg : code_reg - 5'd1;
    end

    always_comb begin
        if (short_mode)
            window_last = 10'd5;
        else if (step >= 3'd5)
            window_last = 10'd1023;
        else
            window_last = 10'd255;
    end

    // the first short window opens on the same edge that releases the
    // synchroniser, so the gate loads from en_meta there to meet 21 cycles
    always_ff @(posedge refclk or negedge run_n) begin
        if (!run_n) begin
            en_meta     <= 1'b0;
            en_sync     <= 1'b0;
            short_mode  <= 1'b0;
            phase       <= START;
            timer       <= 10'd15;
            step        <= 3'd0;
            code_reg    <= CODE_RESET;
            count_first <= 13'd0;
            ack_meta    <= 1'b0;
            ack_sync    <= 1'b0;
            window      <= 1'b0;
            done        <= 1'b0;
            decided     <= 1'b0;
            count       <= 13'd0;
        end else begin
            en_meta  <= 1'b1;
            en_sync  <= en_meta;
            ack_meta <= gate_sync;
            ack_sync <= ack_meta;
            decided  <= 1'b0;

            if (!en_sync) begin
                if (en_meta) begin
                    short_mode <= short_window;
                    if (short_window) begin
                        phase  <= WINDOW;
                        timer  <= 10'd5;
                        window <= 1'b1;
                    end
                end
            end else begin
                case (phase)
                    START: begin
                        if (timer == 10'd0) begin
                            phase <= SETTLE;
                            timer <= settle_last;
                        end else
                            timer <= timer - 10'd1;
                    end

                    SETTLE: begin
                        if (timer == 10'd0) begin
                            phase  <= WINDOW;
                            timer  <= window_last;
                            window <= 1'b1;
                        end else
                            timer <= timer - 10'd1;
                    end

                    WINDOW: begin
                        if (timer == 10'd0) begin
                            phase  <= READBACK;
                            timer  <= 10'd2;
                            window <= 1'b0;
                        end else
                            timer <= timer - 10'd1;
                    end

                    READBACK: begin
                        if (timer != 10'd0)
                            timer <= timer - 10'd1;
                        else if (!ack_sync) begin
                            code_reg <= code_next;
                            count    <= fcount;
                            decided  <= 1'b1;
                            if (!short_mode && step == 3'd5)
                                count_first <= fcount;
                            if (last_step) begin
                                phase <= FINISHED;
                                done  <= 1'b1;
                            end else begin
                                phase <= SETTLE;
                                timer <= settle_last;
                                step  <= step + 3'd1;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    always_ff @(posedge fdiv or negedge run_n) begin
        if (!run_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            gate_last <= 1'b0;
            fcount    <= 13'd0;
        end else begin
            gate_meta <= window;
            gate_sync <= gate_meta;
            gate_last <= gate_sync;
            if (gate_sync) begin
                if (!gate_last)
                    fcount <= 13'd1;
                else if (fcount != 13'h1fff)
                    fcount <= fcount + 13'd1;
            end
        end
    end

    assign code = (en & ovr) ? code_ovr : code_reg;

endmodule
