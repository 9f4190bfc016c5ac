`timescale 1ns/1ps

module lamqr_model #(
    // times in ns, from the block benches at one corner
    parameter real T_ONSET    = 0.15,  // photon to CAT 200 mV below rest
    parameter real T_PULL     = 0.50,  // test pull to CAT 200 mV below rest
    parameter real T_REACT    = 0.90,  // crossing to QG at half swing
    parameter real T_FALL     = 0.85,  // CAT 90 % to 10 %
    parameter real T_DEAD     = 6.50,  // crossing to start of recharge
    parameter real T_RECHARGE = 0.45,  // CAT 10 % to 90 %
    parameter real T_REARM    = 1.00,  // start of recharge to armed
    parameter real T_ENABLE   = 1.50   // EN rising to armed
) (
    input  logic en,
    input  logic photon,   // rising edge: a photon reaches the SPAD
    input  logic tpull,    // rising edge: a test pull, taken only while armed
    output logic pulse,    // high from detection to rearm
    output logic armed,
    output int   events,   // crossings since time zero
    output real  t_cross,  // last crossing
    output real  t_start   // last start of recharge
);

    typedef enum logic [2:0] {OFF, ARMED, AVALANCHE, HELD, RECHARGING} phase_t;
    phase_t phase = OFF;
    logic   pending = 1'b0;      // a photon during the recharge, seen at rearm
    logic   late = 1'b0;         // that photon's crossing comes at the release
    logic   pull = 1'b0;
    logic   fired = 1'b0;

    assign armed = (phase == ARMED);

    initial begin
        pulse   = 1'b0;
        events  = 0;
        t_cross = 0.0;
        t_start = 0.0;
    end

    // a photon avalanches wherever the SPAD is above breakdown: armed, or recharging
    always @(posedge photon)
        case (phase)
            ARMED:      begin fired = 1'b1; pull = 1'b0; end
            RECHARGING: pending = 1'b1;
            default:    ;
        endcase

    always @(posedge tpull)
        if (phase == ARMED) begin fired = 1'b1; pull = 1'b1; end

    always begin : cycle
        phase   = OFF;
        pulse   = 1'b0;
        pending = 1'b0;
        late    = 1'b0;
        fired   = 1'b0;
        wait (en === 1'b1);

        // enable: recharge and rearm with PULSE masked
        #(T_ENABLE) phase = ARMED;

        forever begin
            wait (fired);
            phase = AVALANCHE;
            #(late ? 0.0 : pull ? T_PULL : T_ONSET);

            // crossing: detected, quenched, held
            t_cross = $realtime;
            events  = events + 1;
            phase   = HELD;
            #(T_REACT) pulse = 1'b1;
            #(T_DEAD - T_REACT);

            t_start = $realtime;
            phase   = RECHARGING;
            #(T_REARM);

            pulse   = 1'b0;
            fired   = pending;
            late    = pending;
            pull    = 1'b0;
            pending = 1'b0;
            phase   = ARMED;
        end
    end

    // EN low disables at once, whatever the phase
    always @(negedge en) disable cycle;

endmodule
