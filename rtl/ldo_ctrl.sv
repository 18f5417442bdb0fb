// Start-up controller

module ldo_ctrl #(
    // Thresholds from the band table (make bands, doc/results/bands.csv), which
    // joins the phase-margin sweeps at tt, ss_cold and ff_hot (make pm-sweep)
    // with the counts that the sense block and this controller give each
    // capacitor (make count-map). Ranking every pair on that table
    // (scripts/pm_sweep.py --bands ... --rank, on the count map made under
    // T2 = 55, where 150 nF still counts) puts every T1 from 5 to 8 with every
    // T2 from 23 to 30 first, all rows at 45 deg or more, the worst 46.1 deg
    // (feed-forward at 47 nF, ff_hot). The map made again under T2 = 26 and 27
    // gives the same nominal counts under 26 and the same table. 15 nF
    // counts 4 to 5 and 33 nF 7 to 9, so T1 = 6 keeps one count between 15 nF
    // and the threshold, with 22 nF (5 to 7) on either side, where both modes
    // hold. 100 nF counts 20 to 22 and 150 nF 30 to 33; T2 = 26 and T2 = 27
    // both sit in the middle of that gap, and T2 = 27 also keeps 100 nF in
    // feed-forward mode with the comparator 1 us late, as the logic bench
    // runs its large capacitors (the comparator measures 14 to 19 ns). 1 to
    // 15 nF latch Miller, 22 to 100 nF feed-forward, and 150 nF and up
    // saturate into none.
    parameter int T1 = 6,
    parameter int T2 = 27,
    // The comparator is valid 2 cycles after cmp_en rises. Judge from 8 cycles
    // so that a reset pulse in RUN with a charged output still reads high when
    // the comparator is up to 1 us late.
    parameter int ARM_CYCLES = 8,
    parameter int DIS_WAIT = 1400,
    // The soft start reaches 95% of VREF in 21.3, 24.2 and 27.4 us at ff_hot, tt
    // and ss_cold (softstart bench), so SS_DONE no longer steps the reference.
    // The output lags the reference most in feed-forward mode, where the cell
    // opposes the ramp through Cf: 100 nF at ss_cold is within 4% only 43 us
    // after LOOP_EN (startup bench, core extracted), so READY waits 200 cycles.
    parameter int RAMP_CYCLES = 200,
    parameter int RAMP_LARGE_CYCLES = 1600
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       cmp_en,
    output logic       dis,
    output logic       sense_en,
    output logic       loop_en,
    output logic       boost,
    output logic       hi,
    output logic       miller_en,
    output logic       ff_en,
    output logic       miller_clr,
    output logic       miller_short,
    output logic       minp_hi,
    output logic       ss_done,
    output logic       ready,
    output logic [1:0] mode
);

    localparam int COUNT_BITS = 11;
    localparam int COUNT_MAX = (1 << COUNT_BITS) - 1;

    // Check thresholds
    if (!(T1 >= 1 && T1 < T2 && T2 <= 80))
        $error("ldo_ctrl: thresholds must satisfy 1 <= T1 < T2 <= 80 (T1 = %0d, T2 = %0d)", T1, T2);
    if (ARM_CYCLES < 4 || DIS_WAIT < ARM_CYCLES || DIS_WAIT > COUNT_MAX
        || RAMP_CYCLES < 1 || RAMP_LARGE_CYCLES > COUNT_MAX)
        $error("ldo_ctrl: a cycle count does not fit the %0d-bit counter", COUNT_BITS);

    // Gray-coded so that every step of the sequence flips one flop and the
    // decoded enables do not glitch between states.
    typedef enum logic [2:0] {
        RESET = 3'b000,
        SENSE = 3'b001,
        LATCH = 3'b011,
        RAMP  = 3'b010,
        RUN   = 3'b110
    } state_t;

    (* fsm_encoding = "none" *) state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [1:0] reset_sync;
    logic [1:0] cmp_sync;
    logic seen_high;
    logic gclk;
    logic reset_n;
    logic cmp_high;
    logic [COUNT_BITS-1:0] ramp_last;

    // Gate the clock in RUN
    sg13g2_lgcp_1 clock_gate (
        .GCLK(gclk),
        .CLK (clk),
        .GATE(state != RUN)
    );

    // Synchronise reset release
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Synchronise the armed comparator
    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n) cmp_sync <= 2'b00;
        else          cmp_sync <= {cmp_sync[0], cmp & cmp_en};

    assign cmp_high = cmp_sync[1];
    assign ramp_last = (mode == 2'd0) ? COUNT_BITS'(RAMP_LARGE_CYCLES - 1) : COUNT_BITS'(RAMP_CYCLES - 1);

    // Sequence
    always_ff @(posedge gclk or negedge reset_n) begin
        if (!reset_n) begin
            state <= RESET;
            count <= '0;
            seen_high <= 1'b0;
            mode <= 2'd0;
        end else begin
            case (state)
                RESET: begin
                    if (cmp_high) begin
                        seen_high <= 1'b1;
                        count <= '0;
                    end else if ((!seen_high && count == COUNT_BITS'(ARM_CYCLES - 1))
                                 || (seen_high && count == COUNT_BITS'(DIS_WAIT - 1))) begin
                        state <= SENSE;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SENSE: begin
                    if (cmp_high) begin
                        state <= LATCH;
                    end else begin
                        count <= count + 1'b1;
                        if (count == COUNT_BITS'(T2 - 1)) state <= LATCH;
                    end
                end

                LATCH: begin
                    if (count < COUNT_BITS'(T1))      mode <= 2'd1;
                    else if (count < COUNT_BITS'(T2)) mode <= 2'd2;
                    else                              mode <= 2'd0;
                    count <= '0;
                    state <= RAMP;
                end

                RAMP: begin
                    count <= count + 1'b1;
                    if (count == ramp_last) state <= RUN;
                end

                RUN: ;

                default: begin
                    state <= RESET;
                    count <= '0;
                end
            endcase
        end
    end

    // Decode enables
    assign cmp_en       = (state == RESET) || (state == SENSE);
    assign dis          = (state == RESET);
    assign sense_en     = (state == SENSE);
    assign miller_clr   = (state == RESET) || (state == SENSE) || (state == LATCH);
    assign loop_en      = (state == RAMP) || (state == RUN);
    assign ss_done      = (state == RUN);
    assign ready        = (state == RUN);

    // Decode mode, 3 as feed-forward
    assign hi           = loop_en && (mode == 2'd0);
    assign miller_en    = loop_en && (mode == 2'd1);
    assign minp_hi      = loop_en && (mode == 2'd1);
    assign ff_en        = loop_en && mode[1];

    // Keep the error amplifier's boost on in feed-forward mode, because its low level alone
    // puts the gate pole below crossover at light load with 100 nF.
    assign boost        = (state == RAMP) || ff_en;
    assign miller_short = loop_en && (mode != 2'd1);

endmodule
