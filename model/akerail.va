// Akerail behavioural model

`include "disciplines.vams"
`include "constants.vams"

module akerail(VDD, VSS, IBIAS, PD, VIN, VFB, VOUT, POL);
    inout VDD, VSS, IBIAS, PD, VIN, VFB, VOUT, POL;
    electrical VDD, VSS, IBIAS, PD, VIN, VFB, VOUT, POL;
    electrical c, sel, latch, chop, bias, lag_n, lag_p;

    // bias and power-down
    parameter real ibias_nom = 10e-6 from (0:inf);
    parameter real vibias = 1.0 from (0:inf);
    parameter real tau_bias = 100e-9 from (0:inf);
    parameter real iq = 400e-6 from [0:inf);
    parameter real ipd = 10e-9 from [0:inf);

    // NMOS-input stage
    parameter real gm_n = 80e-6 from (0:inf);
    parameter real gain_n = 1e4 from (1:inf);
    parameter real isource_n = 20e-6 from (0:inf);
    parameter real isink_n = 20e-6 from (0:inf);
    parameter real fstage_n = 100e6 from (0:inf);
    parameter real vos_n0 = 0;
    parameter real vos_n1 = 0;
    parameter real vos_n2 = 0;
    parameter real vcm_n = 2.0;

    // PMOS-input stage
    parameter real gm_p = 80e-6 from (0:inf);
    parameter real gain_p = 1e4 from (1:inf);
    parameter real isource_p = 20e-6 from (0:inf);
    parameter real isink_p = 20e-6 from (0:inf);
    parameter real fstage_p = 100e6 from (0:inf);
    parameter real vos_p0 = 0;
    parameter real vos_p1 = 0;
    parameter real vos_p2 = 0;
    parameter real vcm_p = 1.0;

    // offsets of one part, each split into a share that changes sign with POL (given at POL low) and one that does not
    (* type="instance" *) parameter real vos_n_chopped = 0;
    (* type="instance" *) parameter real vos_n_fixed = 0;
    (* type="instance" *) parameter real vos_p_chopped = 0;
    (* type="instance" *) parameter real vos_p_fixed = 0;

    // level detector
    parameter real gref_ratio = 0.5 from (0:1);
    parameter real vhalf = 0.03 from (0:inf);
    parameter real loop_h = 2 from (1:inf);
    parameter real tau_sel = 20e-9 from (0:inf);

    // compensation node and class-AB output
    parameter real cmiller = 8e-12 from (0:inf);
    parameter real cnode = 1e-12 from [0:inf);
    parameter real vquiet = 1.5 from (0:inf);
    parameter real gm_out = 3e-3 from (0:inf);
    parameter real gout = 10e-6 from [0:inf);
    parameter real isource_out = 2e-3 from (0:inf);
    parameter real isink_out = 2e-3 from (0:inf);
    parameter real vroom_p = 0.3 from (0:inf);
    parameter real vroom_n = 0.3 from (0:inf);

    // polarity latch, not fitted
    parameter real tau_pol = 10e-9 from (0:inf);

    // shape of the PD and POL inputs, not fitted
    parameter real vlogic = 0.05 from (0:inf);

    real vdd, asleep, awake, target, k, x, w, vos_n, vos_p, drive_n, drive_p, gnode;
    real u, icore, room, iout, dvn, dvp, held, level, polarity;
    integer step;

    analog begin
        vdd = V(VDD, VSS);

        // power-down and bias state
        asleep = 0.5 * (1 + tanh((V(PD, VSS) - 0.5 * vdd) / vlogic));
        I(IBIAS, VSS) <+ (1 - asleep) * V(IBIAS, VSS) * ibias_nom / vibias;
        I(IBIAS, VDD) <+ asleep * V(IBIAS, VDD) * 1e-3;
        target = (1 - asleep) * V(IBIAS, VSS) / vibias;
        I(bias) <+ V(bias) - target;
        I(bias) <+ tau_bias * ddt(V(bias));
        awake = max(V(bias), 0);

        // level detector with hysteresis from positive feedback
        // the fold of s = tanh(k x + h s) lies at x = +-vhalf
        k = (loop_h * sqrt(1 - 1 / loop_h) - atanh(sqrt(1 - 1 / loop_h))) / vhalf;
        x = V(VIN, VSS) - gref_ratio * vdd;
        I(sel) <+ V(sel) - tanh(k * x + loop_h * V(sel));
        I(sel) <+ tau_sel * ddt(V(sel));
        w = 0.5 * (1 + V(sel));

        // polarity latch, a second bistable state that POL drives only while PD is high
        // The loop gain of 2 puts the fold at a drive of 0.53, well inside the drive of 2 that POL
        // gives with PD high. The state rests at +-held with PD low, so it is scaled to exactly +-1.
        held = 1;
        for (step = 0; step < 40; step = step + 1)
            held = tanh(2 * held);
        level = tanh((V(POL, VSS) - 0.5 * vdd) / vlogic);

        // An operating point or DC sweep puts the state where POL would have left it, whatever PD
        // is, because ngspice sets no nodeset on an inner node of an OSDI device. A DC testbench
        // drives POL from the same pol parameter that sets the transistors' latch.
        if (analysis("static") || $abstime == 0)
            I(latch) <+ V(latch) - held * level;
        else
            I(latch) <+ V(latch) - tanh(2 * asleep * level + 2 * V(latch));
        I(latch) <+ tau_pol * ddt(V(latch));
        polarity = V(latch) / held;

        // CHOP as a logic level, for the testbenches' checks
        I(chop, VSS) <+ V(chop, VSS) - 0.5 * vdd * (1 + min(max(polarity, -1), 1));

        // input stages, offset a quadratic in the input level plus the part's own offsets
        dvn = V(VIN, VSS) - vcm_n;
        dvp = V(VIN, VSS) - vcm_p;
        vos_n = vos_n0 + vos_n1 * dvn + vos_n2 * dvn * dvn + vos_n_fixed - polarity * vos_n_chopped;
        vos_p = vos_p0 + vos_p1 * dvp + vos_p2 * dvp * dvp + vos_p_fixed - polarity * vos_p_chopped;
        drive_n = gm_n * (V(VIN, VFB) + vos_n);
        drive_p = gm_p * (V(VIN, VFB) + vos_p);
        if (drive_n > 0)
            drive_n = isource_n * tanh(drive_n / isource_n);
        else
            drive_n = isink_n * tanh(drive_n / isink_n);
        if (drive_p > 0)
            drive_p = isource_p * tanh(drive_p / isource_p);
        else
            drive_p = isink_p * tanh(drive_p / isink_p);

        // half of each stage's current passes its mirror, a lag of unit conductance carrying amperes
        I(lag_n) <+ V(lag_n) - drive_n;
        I(lag_n) <+ ddt(V(lag_n)) / (2 * `M_PI * fstage_n);
        I(lag_p) <+ V(lag_p) - drive_p;
        I(lag_p) <+ ddt(V(lag_p)) / (2 * `M_PI * fstage_p);

        // compensation node, pulled down by the selected stage
        gnode = w * gm_n / gain_n + (1 - w) * gm_p / gain_p;
        I(c, VSS) <+ awake * (w * (drive_n + V(lag_n)) + (1 - w) * (drive_p + V(lag_p))) / 2;
        I(c, VSS) <+ gnode * (V(c, VSS) - vquiet);
        I(c, VOUT) <+ cmiller * ddt(V(c, VOUT));
        I(c, VSS) <+ cnode * ddt(V(c, VSS));

        // class-AB output with its current limits and rail headroom
        u = vquiet - V(c, VSS);
        if (u > 0) begin
            room = tanh(max(vdd - V(VOUT, VSS), 0) / vroom_p);
            icore = isource_out * room * tanh(gm_out * u / isource_out);
        end else begin
            room = tanh(max(V(VOUT, VSS), 0) / vroom_n);
            icore = isink_out * room * tanh(gm_out * u / isink_out);
        end
        iout = awake * (icore - gout * (V(VOUT, VSS) - 0.5 * vdd));

        // sourced current from VDD, sunk current into VSS
        I(VDD, VOUT) <+ max(iout, 0);
        I(VOUT, VSS) <+ max(-iout, 0);
        I(VDD, VSS) <+ ipd + awake * (iq - ipd);

        // keep the inputs defined
        I(VIN, VSS) <+ 1e-12 * V(VIN, VSS);
        I(VFB, VSS) <+ 1e-12 * V(VFB, VSS);
        I(PD, VSS) <+ 1e-12 * V(PD, VSS);
        I(POL, VSS) <+ 1e-12 * V(POL, VSS);

        // keep an unloaded output referred to VSS
        // In power-down only Cc joins VOUT to node A, which has no capacitance of its own when
        // cnode is 0, so an unloaded output stopped ngspice with "timestep too small" at a
        // release of PD. 1 fF is far below any load the buffer drives.
        I(VOUT, VSS) <+ 1e-15 * ddt(V(VOUT, VSS));
    end
endmodule
