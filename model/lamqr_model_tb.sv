`timescale 1ns/1ps

// +quench    the quench bench's two photons: one at rest, one 0.5 ns after PULSE falls
// +periodic  periodic photons, +period_ns=P, +photons=N
// +poisson   Poisson photons, +rate_mcps=R, +photons=N, +seed=S
module lamqr_model_tb;

    parameter real T_ONSET    = 0.15;
    parameter real T_PULL     = 0.50;
    parameter real T_REACT    = 0.90;
    parameter real T_FALL     = 0.85;
    parameter real T_DEAD     = 6.50;
    parameter real T_RECHARGE = 0.45;
    parameter real T_REARM    = 1.00;

    logic en = 1'b0, photon = 1'b0, tpull = 1'b0;
    logic pulse, armed;
    int   events;
    real  t_cross, t_start;

    lamqr_model #(
        .T_ONSET(T_ONSET), .T_PULL(T_PULL), .T_REACT(T_REACT), .T_FALL(T_FALL),
        .T_DEAD(T_DEAD), .T_RECHARGE(T_RECHARGE), .T_REARM(T_REARM)
    ) pixel (
        .en, .photon, .tpull, .pulse, .armed, .events, .t_cross, .t_start
    );

    int counts = 0;
    always @(posedge pulse) counts++;

    // one photon: a 1 ps trigger
    task automatic shoot;
        photon = 1'b1;
        #0.001 photon = 1'b0;
    endtask

    real   period, rate, gap, first, last;
    int    photons, seed;

    // uniform in (0, 1] from the seeded $random
    function real uniform;
        uniform = (($random(seed) & 32'h7fff_ffff) + 1.0) / 2147483648.0;
    endfunction

    initial begin
        if (!$value$plusargs("photons=%d", photons)) photons = 2000;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        #20 en = 1'b1;
        #20;

        if ($test$plusargs("quench")) begin
            shoot();
            @(negedge pulse);
            $display("dead1_ns = %.6f", t_start - t_cross);
            #0.5 shoot();
            @(negedge pulse);
            $display("dead2_ns = %.6f", t_start - t_cross);
            $display("pulses = %0d", counts);
        end else begin
            if ($test$plusargs("periodic")) begin
                if (!$value$plusargs("period_ns=%f", period)) $fatal(1, "no +period_ns");
            end else if ($test$plusargs("poisson")) begin
                if (!$value$plusargs("rate_mcps=%f", rate)) $fatal(1, "no +rate_mcps");
                period = 0.0;
            end else
                $fatal(1, "give +quench, +periodic or +poisson");
            first = $realtime;
            for (int i = 0; i < photons; i++) begin
                gap = (period > 0.0) ? period : -$ln(uniform()) * 1.0e3 / rate;
                #(gap) shoot();
            end
            last = $realtime;
            // the last photon's event ends inside one cycle
            #(T_ONSET + T_DEAD + T_REARM + 1.0);
            $display("photon_mcps = %.6f", photons * 1.0e3 / (last - first));
            $display("counted_mcps = %.6f", counts * 1.0e3 / (last - first));
            $display("counts = %0d", counts);
        end
        $finish;
    end

endmodule
