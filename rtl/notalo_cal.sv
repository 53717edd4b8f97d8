`timescale 1ns / 1ps

module notalo_cal (
    input  logic       CAL_CLK,
    input  logic       RST_N,
    input  logic       CAL_EN,
    input  logic [2:0] TRIM,
    input  logic       GMODE,
    input  logic       COMPARE_ABOVE,
    input  logic       THRESHOLD_ABOVE,
    output logic [2:0] BANK,
    output logic       GAIN_HIGH,
    output logic       DETECTOR_ON,
    output logic       AUTO_ZERO,
    output logic       HOLD,
    output logic       CAL_DONE,
    output logic       CAL_FAIL,
    output logic [2:0] CODE
);

    // SEQUENCE
    // A slot is two periods. Slots 0 and 1 settle with code 0, slots 2 to 9 try codes 0 to 7,
    // slot 10 compares the held best with the threshold, and the end comes with period 22.
    localparam logic [4:0] FIRST_CODE_PERIOD = 5'd4;
    localparam logic [4:0] THRESHOLD_PERIOD = 5'd20;
    localparam logic [4:0] LAST_PERIOD = 5'd21;

    logic       gated_clock;
    logic       clock_enable;
    logic [1:0] reset_synchronizer;
    logic       reset_n;

    logic       running;
    logic       finished;
    logic       bypassed;
    logic [4:0] period;
    logic [2:0] sweep_code;
    logic [2:0] best_code;
    logic       failed;
    logic       take;
    logic       settling;
    logic       threshold_met;

    logic       code_slot;
    logic       deciding;
    logic [4:0] next_period;
    logic [3:0] next_slot_code;
    logic [2:0] next_sweep_code;

    // CLOCK GATE
    // Every register, the reset synchronizer's included, runs on the gated clock. A reset clears
    // finished and bypassed at once, so the gate opens again without a clock.
    assign clock_enable = !(finished || bypassed);

    notalo_cal_clock_gate clock_gate (
        .clock      (CAL_CLK),
        .enable     (clock_enable),
        .gated_clock(gated_clock)
    );

    // RESET SYNCHRONIZER
    always_ff @(posedge gated_clock or negedge RST_N)
        if (!RST_N)
            reset_synchronizer <= 2'b00;
        else
            reset_synchronizer <= {reset_synchronizer[0], 1'b1};

    assign reset_n = reset_synchronizer[1];

    // SLOT DECODE
    assign code_slot = running && period >= FIRST_CODE_PERIOD && period < THRESHOLD_PERIOD;
    assign deciding = code_slot && period[0];
    assign next_period = running ? period + 5'd1 : 5'd0;
    assign next_slot_code = next_period[4:1] - 4'd2;
    assign next_sweep_code = (next_period >= FIRST_CODE_PERIOD && next_period < THRESHOLD_PERIOD)
                             ? next_slot_code[2:0] : best_code;

    // SWEEP
    always_ff @(posedge gated_clock or negedge reset_n)
        if (!reset_n) begin
            running    <= 1'b0;
            finished   <= 1'b0;
            bypassed   <= 1'b0;
            period     <= 5'd0;
            sweep_code <= 3'd0;
            best_code  <= 3'd0;
            failed     <= 1'b0;
            AUTO_ZERO  <= 1'b0;
            settling   <= 1'b0;
        end else if (!running && !finished && !bypassed) begin
            running   <= CAL_EN;
            bypassed  <= !CAL_EN;
            AUTO_ZERO <= CAL_EN;
            settling  <= CAL_EN;
        end else if (running) begin
            if (deciding && take) begin
                best_code  <= sweep_code;
            end

            if (period >= LAST_PERIOD) begin
                running   <= 1'b0;
                finished  <= 1'b1;
                failed    <= !threshold_met;
                AUTO_ZERO <= 1'b0;
                settling  <= 1'b0;
            end else begin
                period     <= next_period;
                settling   <= next_period < FIRST_CODE_PERIOD;
                AUTO_ZERO  <= next_period < FIRST_CODE_PERIOD || !next_period[0];
                sweep_code <= (deciding && take && next_period >= THRESHOLD_PERIOD)
                              ? sweep_code : next_sweep_code;
            end
        end

    // DECISIONS
    // The comparator's latch decides at the edge that ends the auto-zero, so its output is taken
    // half a period later, and the hold opens from then until the slot ends.
    always_ff @(negedge gated_clock or negedge reset_n)
        if (!reset_n) begin
            take          <= 1'b0;
            threshold_met <= 1'b0;
        end else begin
            take <= deciding && (COMPARE_ABOVE || period == FIRST_CODE_PERIOD + 5'd1);
            if (running && period == LAST_PERIOD)
                threshold_met <= THRESHOLD_ABOVE;
        end

    // The comparator zeroes its stages while the hold is open, so the hold also stays open through
    // the settling slots, which brings the held level to code 0's before the first decision
    assign HOLD = settling || (take && deciding);

    // OUTPUTS
    assign BANK = running ? sweep_code : (finished && !failed) ? best_code : TRIM;
    assign CODE = BANK;
    assign GAIN_HIGH = running ? 1'b1 : GMODE;
    assign DETECTOR_ON = running;
    assign CAL_DONE = finished;
    assign CAL_FAIL = finished && failed;

endmodule

// The kit's integrated clock gate; simulation compiles a model of the cell in its place
module notalo_cal_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK (clock),
        .GATE(enable),
        .GCLK(gated_clock)
    );

endmodule
