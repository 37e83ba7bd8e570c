// Kurib lane currents from interpolated gate voltages, fitted at the operating point
`include "constants.vams"
`include "disciplines.vams"

// Resistance seen between string positions a and b, per ohm of string, with both ends held
`define GREEN(a, b) (min(a, b) * (1.0 - max(a, b)))
`define SAG(f) (`GREEN(f, fraction0) + `GREEN(f, fraction1) + `GREEN(f, fraction2) + `GREEN(f, fraction3) \
    + `GREEN(f, fraction4) + `GREEN(f, fraction5) + `GREEN(f, fraction6) + `GREEN(f, fraction7))

// The same with VM held as well: positions on opposite sides of VM see nothing of each other
`define HELD(a, b) ((a) < fraction_m && (b) < fraction_m ? min(a, b) * (fraction_m - max(a, b)) / fraction_m \
    : ((a) > fraction_m && (b) > fraction_m ? (min(a, b) - fraction_m) * (1.0 - max(a, b)) / (1.0 - fraction_m) : 0.0))
`define SAG_HELD(f) (`HELD(f, fraction0) + `HELD(f, fraction1) + `HELD(f, fraction2) + `HELD(f, fraction3) \
    + `HELD(f, fraction4) + `HELD(f, fraction5) + `HELD(f, fraction6) + `HELD(f, fraction7))

// Straight lines from VA to VB, and from VA to VM to VB
`define LINE(f) (end_a + (end_b - end_a) * (f))
`define LINE_HELD(f) ((f) < fraction_m ? end_a + (end_m - end_a) * (f) / fraction_m \
    : end_m + (end_b - end_m) * ((f) - fraction_m) / (1.0 - fraction_m))

// A tap in the two-point mode, blended into the three-point mode as MID rises
`define TAP(f) ((1.0 - mid) * (`LINE(f) - sag * `SAG(f)) + mid * (`LINE_HELD(f) - sag * `SAG_HELD(f)))

module kurib(VDD, VSS, EN, IREF, OUT0, OUT1, OUT2, OUT3, OUT4, OUT5, OUT6, OUT7, MID);
    inout VDD, VSS, EN, IREF, OUT0, OUT1, OUT2, OUT3, OUT4, OUT5, OUT6, OUT7, MID;
    electrical VDD, VSS, EN, IREF, OUT0, OUT1, OUT2, OUT3, OUT4, OUT5, OUT6, OUT7, MID;

    // enable and mode decode; MID takes the same threshold as EN
    parameter real en_threshold = 0.6 from (0:inf);
    parameter real en_width = 0.02 from (0:inf);

    // IREF pin, a PMOS diode: host current against VDD - V(IREF)
    parameter real pin_current = 100e-6 from (0:inf);
    parameter real pin_voltage = 0.6 from (0:inf);
    parameter real pin_gm_id = 10.0 from (0:inf);
    parameter real clamp_ohm = 1e3 from (0:inf);

    // reference copies per unit host current, and their supply sensitivity per volt
    parameter real mirror_a = 1.0 from (0:inf);
    parameter real mirror_b = 1.0 from (0:inf);
    parameter real mirror_m = 1.0 from (0:inf);
    parameter real mirror_supply = 0.0;
    parameter real vdd_fit = 1.2 from (0:inf);

    // reference stack gate: ref_gate + ref_slope ln(I / ref_current) + ref_curvature ln^2
    parameter real ref_current = 100e-6 from (0:inf);
    parameter real ref_gate = 0.46 from (0:inf);
    parameter real ref_slope = 0.14 from (0:inf);
    parameter real ref_curvature = 0.0;

    // buffer offsets, output less input, and their supply sensitivity
    parameter real offset_a = 0.0;
    parameter real offset_b = 0.0;
    parameter real offset_m = 0.0;
    parameter real offset_supply = 0.0;

    // interpolation string: tap positions as fractions from VA, and the sinks' gate current
    parameter real string_ohm = 900e3 from (0:inf);
    parameter real gate_current = 0.0;
    parameter real fraction0 = 1.0 / 9 from (0:1);
    parameter real fraction1 = 2.0 / 9 from (0:1);
    parameter real fraction2 = 3.0 / 9 from (0:1);
    parameter real fraction3 = 4.0 / 9 from (0:1);
    parameter real fraction4 = 5.0 / 9 from (0:1);
    parameter real fraction5 = 6.0 / 9 from (0:1);
    parameter real fraction6 = 7.0 / 9 from (0:1);
    parameter real fraction7 = 8.0 / 9 from (0:1);
    // VM, the node that the middle generator drives
    parameter real fraction_m = 0.5 from (0:1);

    // sink law: ln(I / sink_current) = sink_gm_id u + sink_curvature u^2, u = gate less sink_gate
    parameter real sink_current = 100e-6 from (0:inf);
    parameter real sink_gate = 0.46 from (0:inf);
    parameter real sink_gm_id = 7.0 from (0:inf);
    parameter real sink_curvature = 0.0;
    parameter real sink_output = 0.6 from (0:inf);
    parameter real sink_conductance = 0.0 from [0:inf);
    // Not fitted: the knee only takes the current to zero below about 0.2 V so that sweeps converge.
    parameter real sink_knee = 0.05 from (0:inf);

    // supply current of bias and buffers, references included
    parameter real supply_current = 0.0 from [0:inf);
    // and what the middle generator adds to it with MID high
    parameter real supply_current_m = 0.0 from [0:inf);

    // threshold profile along the row: linear end to end, bowed (zero at the ends), and one shift per stack
    (* type="instance" *) parameter real gradient = 0.0;
    (* type="instance" *) parameter real bow = 0.0;
    (* type="instance" *) parameter real shift_a = 0.0;
    (* type="instance" *) parameter real shift_b = 0.0;
    (* type="instance" *) parameter real shift_m = 0.0;
    (* type="instance" *) parameter real shift0 = 0.0;
    (* type="instance" *) parameter real shift1 = 0.0;
    (* type="instance" *) parameter real shift2 = 0.0;
    (* type="instance" *) parameter real shift3 = 0.0;
    (* type="instance" *) parameter real shift4 = 0.0;
    (* type="instance" *) parameter real shift5 = 0.0;
    (* type="instance" *) parameter real shift6 = 0.0;
    (* type="instance" *) parameter real shift7 = 0.0;
    (* type="instance" *) parameter real offset_shift_a = 0.0;
    (* type="instance" *) parameter real offset_shift_b = 0.0;
    (* type="instance" *) parameter real offset_shift_m = 0.0;
    (* type="instance" *) parameter real mirror_shift_a = 0.0;
    (* type="instance" *) parameter real mirror_shift_b = 0.0;
    (* type="instance" *) parameter real mirror_shift_m = 0.0;
    // 0 ties every lane gate to reference A, the single-reference mirror that interpolation replaces
    (* type="instance" *) parameter integer interpolation = 1 from [0:1];

    real on, mid, supply, host, current_a, current_b, current_m, gate_a, gate_b, gate_m, end_a, end_b, end_m, sag;
    real tap0, tap1, tap2, tap3, tap4, tap5, tap6, tap7;

    analog function real profile;
        input x, gradient, bow;
        real x, gradient, bow;
        begin
            profile = gradient * (x - 0.5) + bow * 4.0 * x * (1.0 - x);
        end
    endfunction

    // exp(x) up to x = 3 and its tangent beyond, so that a Newton step far from the operating
    // point meets a current of sane size rather than one that swamps every other in the matrix
    analog function real softexp;
        input x;
        real x;
        begin
            if (x < 3.0)
                softexp = exp(x);
            else
                softexp = exp(3.0) * (x - 2.0);
        end
    endfunction

    analog function real sink;
        input gate, output_voltage, sink_current, sink_gate, sink_gm_id, sink_curvature, sink_output,
            sink_conductance, sink_knee;
        real gate, output_voltage, sink_current, sink_gate, sink_gm_id, sink_curvature, sink_output,
            sink_conductance, sink_knee, u;
        begin
            u = gate - sink_gate;
            sink = sink_current * softexp(sink_gm_id * u + sink_curvature * u * u)
                * (1.0 + sink_conductance * (output_voltage - sink_output)) * tanh(max(output_voltage, 0.0) / sink_knee);
        end
    endfunction

    analog begin
        on = 0.5 * (1.0 + tanh((V(EN, VSS) - en_threshold) / en_width));
        mid = on * 0.5 * (1.0 + tanh((V(MID, VSS) - en_threshold) / en_width));
        supply = V(VDD, VSS) - vdd_fit;

        // host current through the IREF pin, and the clamp that carries it when disabled
        host = pin_current * softexp(pin_gm_id * (V(VDD, IREF) - pin_voltage));
        I(VDD, IREF) <+ on * host + (1.0 - on) * V(VDD, IREF) / clamp_ohm;

        // reference stacks and buffers
        current_a = (mirror_a + mirror_shift_a) * host * (1.0 + mirror_supply * supply);
        current_b = (mirror_b + mirror_shift_b) * host * (1.0 + mirror_supply * supply);
        current_m = (mirror_m + mirror_shift_m) * host * (1.0 + mirror_supply * supply);
        gate_a = ref_gate + ref_slope * ln(current_a / ref_current) + ref_curvature * pow(ln(current_a / ref_current), 2)
            + profile(0.0, gradient, bow) + shift_a;
        gate_b = ref_gate + ref_slope * ln(current_b / ref_current) + ref_curvature * pow(ln(current_b / ref_current), 2)
            + profile(1.0, gradient, bow) + shift_b;
        gate_m = ref_gate + ref_slope * ln(current_m / ref_current) + ref_curvature * pow(ln(current_m / ref_current), 2)
            + profile(fraction_m, gradient, bow) + shift_m;
        end_a = gate_a + offset_a + offset_shift_a + offset_supply * supply;
        end_b = gate_b + offset_b + offset_shift_b + offset_supply * supply;
        end_m = gate_m + offset_m + offset_shift_m + offset_supply * supply;

        // taps: straight lines between the driven nodes, less the sag of the gate current
        sag = gate_current * string_ohm;
        if (interpolation) begin
            tap0 = `TAP(fraction0);
            tap1 = `TAP(fraction1);
            tap2 = `TAP(fraction2);
            tap3 = `TAP(fraction3);
            tap4 = `TAP(fraction4);
            tap5 = `TAP(fraction5);
            tap6 = `TAP(fraction6);
            tap7 = `TAP(fraction7);
        end else begin
            tap0 = gate_a;
            tap1 = gate_a;
            tap2 = gate_a;
            tap3 = gate_a;
            tap4 = gate_a;
            tap5 = gate_a;
            tap6 = gate_a;
            tap7 = gate_a;
        end

        // lane sinks, each with its own threshold shift
        I(OUT0, VSS) <+ on * sink(tap0 - profile(fraction0, gradient, bow) - shift0, V(OUT0, VSS), sink_current, sink_gate,
            sink_gm_id, sink_curvature, sink_output, sink_conductance, sink_knee);
        I(OUT1, VSS) <+ on * sink(tap1 - profile(fraction1, gradient, bow) - shift1, V(OUT1, VSS), sink_current, sink_gate,
            sink_gm_id, sink_curvature, sink_output, sink_conductance, sink_knee);
        I(OUT2, VSS) <+ on * sink(tap2 - profile(fraction2, gradient, bow) - shift2, V(OUT2, VSS), sink_current, sink_gate,
            sink_gm_id, sink_curvature, sink_output, sink_conductance, sink_knee);
        I(OUT3, VSS) <+ on * sink(tap3 - profile(fraction3, gradient, bow) - shift3, V(OUT3, VSS), sink_current, sink_gate,
            sink_gm_id, sink_curvature, sink_output, sink_conductance, sink_knee);
        I(OUT4, VSS) <+ on * sink(tap4 - profile(fraction4, gradient, bow) - shift4, V(OUT4, VSS), sink_current, sink_gate,
            sink_gm_id, sink_curvature, sink_output, sink_conductance, sink_knee);
        I(OUT5, VSS) <+ on * sink(tap5 - profile(fraction5, gradient, bow) - shift5, V(OUT5, VSS), sink_current, sink_gate,
            sink_gm_id, sink_curvature, sink_output, sink_conductance, sink_knee);
        I(OUT6, VSS) <+ on * sink(tap6 - profile(fraction6, gradient, bow) - shift6, V(OUT6, VSS), sink_current, sink_gate,
            sink_gm_id, sink_curvature, sink_output, sink_conductance, sink_knee);
        I(OUT7, VSS) <+ on * sink(tap7 - profile(fraction7, gradient, bow) - shift7, V(OUT7, VSS), sink_current, sink_gate,
            sink_gm_id, sink_curvature, sink_output, sink_conductance, sink_knee);

        I(VDD, VSS) <+ on * supply_current + mid * supply_current_m;
    end
endmodule
