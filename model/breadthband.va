`include "constants.vams"
`include "disciplines.vams"

module breadthband(rfin, rfout, gnd);
    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;

    // the input inductor's current, then each resonator as its node and its
    // inductor's current, the resonators on a scale normalised to the drive
    electrical flux_in, tank1, flux1, tank2, flux2;

    // input network
    parameter real r_in = 50 from (0:inf);           // ohm
    parameter real c_in = 1e-12 from (0:inf);        // F
    parameter real l_in = 2e-9 from (0:inf);         // H

    // coupled pair, two equal resonators
    parameter real f_centre = 4e9 from (0:inf);      // Hz, each resonator alone
    parameter real q_tank = 5 from (0:inf);          // each resonator's loaded Q
    parameter real coupling = 0.5 from (0:inf);      // coupling capacitance over tank capacitance

    // transconductance from the second resonator to the output
    parameter real gm = 0.1 from (0:inf);            // S, per volt of drive
    parameter real c3 = 0 from [0:inf);              // 1/V^2, third-order coefficient at the input pin

    // output network
    parameter real r_out = 50 from (0:inf);          // ohm
    parameter real c_out = 1e-13 from [0:inf);       // F

    // input-referred noise, a white current at the input pin
    parameter real noise_current = 1e-12 from [0:inf);   // A/sqrt(Hz)

    real w_centre, v_in, v_peak, drive;

    analog begin
        w_centre = 2 * `M_PI * f_centre;

        // input network
        I(rfin, gnd) <+ V(rfin, gnd) / r_in + c_in * ddt(V(rfin, gnd));
        I(rfin, gnd) <+ white_noise(noise_current * noise_current, "input");

        // the input inductor's current, one volt per ampere on its own node
        I(rfin, gnd) <+ V(flux_in, gnd);
        I(flux_in, gnd) <+ l_in * ddt(V(flux_in, gnd)) - V(rfin, gnd);

        // cubic with a clamp past its peak, so that the drive never folds back
        v_in = V(rfin, gnd);
        if (c3 > 0) begin
            v_peak = 1 / sqrt(3 * c3);
            if (v_in > v_peak)
                drive = 2 * v_peak / 3;
            else if (v_in < -v_peak)
                drive = -2 * v_peak / 3;
            else
                drive = v_in - c3 * v_in * v_in * v_in;
        end else
            drive = v_in;

        // first resonator, driven by the cubic
        I(tank1, gnd) <+ ddt(V(tank1, gnd)) / w_centre + V(tank1, gnd) / q_tank + V(flux1, gnd) - drive;
        I(tank1, gnd) <+ coupling / w_centre * ddt(V(tank1, gnd) - V(tank2, gnd));
        I(flux1, gnd) <+ ddt(V(flux1, gnd)) / w_centre - V(tank1, gnd);

        // second resonator, fed through the coupling capacitance
        I(tank2, gnd) <+ ddt(V(tank2, gnd)) / w_centre + V(tank2, gnd) / q_tank + V(flux2, gnd);
        I(tank2, gnd) <+ coupling / w_centre * ddt(V(tank2, gnd) - V(tank1, gnd));
        I(flux2, gnd) <+ ddt(V(flux2, gnd)) / w_centre - V(tank2, gnd);

        // output, inverting as the common-source stage
        I(rfout, gnd) <+ gm * V(tank2, gnd) + V(rfout, gnd) / r_out + c_out * ddt(V(rfout, gnd));
    end
endmodule
