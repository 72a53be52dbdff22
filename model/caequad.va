// caequad behavioural model

`include "disciplines.vams"
`include "constants.vams"

// complex product and quotient of (ar + j ai) and (br + j bi)
`define MUL_RE(ar, ai, br, bi) ((ar) * (br) - (ai) * (bi))
`define MUL_IM(ar, ai, br, bi) ((ar) * (bi) + (ai) * (br))
`define DIV_RE(ar, ai, br, bi) (((ar) * (br) + (ai) * (bi)) / ((br) * (br) + (bi) * (bi)))
`define DIV_IM(ar, ai, br, bi) (((ai) * (br) - (ar) * (bi)) / ((br) * (br) + (bi) * (bi)))

module caequad_model(phase, amplitude, detector);
    output phase, amplitude, detector;
    electrical phase, amplitude, detector;

    // operating point of one instance
    (* type="instance" *) parameter integer code = 16 from [0:31];
    (* type="instance" *) parameter real freq = 33e9 from (0:inf);

    // first stage, RC-CR fed, with the wiring of its lowpass and highpass nodes and the coupling across
    // the lowpass resistor
    parameter real r1 = 90 from (0:inf);
    parameter real c1 = 84e-15 from (0:inf);
    parameter real c_low = 13e-15 from [0:inf);
    parameter real c_high = 12e-15 from [0:inf);
    parameter real c_feed = 0 from [0:inf);

    // second stage
    parameter real r2 = 80 from (0:inf);
    parameter real c2 = 42e-15 from (0:inf);

    // each output: LO buffer base, bias resistor, wiring and the coil to vcm; I outputs carry c_skew more
    parameter real c_out = 60e-15 from [0:inf);
    parameter real g_out = 1e-3 from [0:inf);
    parameter real c_skew = 0 from (-inf:inf);
    parameter real coil_l = 210e-12 from (0:inf);
    parameter real coil_q = 10 from (0:inf);
    parameter real coil_f0 = 33e9 from (0:inf);

    // change of the LO buffer base admittance from the bias point to the LO drive
    parameter real g_drive = 0 from (-inf:inf);
    parameter real c_drive = 0 from (-inf:inf);

    // trim unit: MIM in series with rppd, the switch bridges the rppd
    parameter real unit_c = 2.1e-15 from (0:inf);
    parameter real unit_r = 3.5e3 from (0:inf);
    parameter real switch_r = 150 from (0:inf);
    parameter real switch_c = 1e-15 from [0:inf);
    parameter integer bank = 31 from [1:inf);
    parameter integer balanced = 15 from [0:inf);

    // LO buffers: amplitude error compression, AM-PM in deg/dB, and the pull of their loads in deg/deg
    parameter real compression = 3 from (0:inf);
    parameter real ampm = 0 from (-inf:inf);
    parameter real pull = 0 from (-inf:inf);

    // phase that the LO buffers add in the macro beyond their bench, in deg: the harmonics that the PPF returns
    // to their bases, which a bench of pure sines lacks
    parameter real lobuf_shift = 0 from (-inf:inf);

    // detector and TIA: V/deg, zero and port skew in deg
    parameter real det_gain = 0.015 from (-inf:inf);
    parameter real det_zero = 0 from (-inf:inf);
    parameter real det_skew = 0 from (-inf:inf);

    real w, g1, b1, g2, b2, bf;
    integer on;
    real bottom_g, bottom_b, z_re, z_im, on_g, on_b, off_g, off_b;
    real coil_r, coil_g, coil_b, load_g, load_b;
    real yi_g, yi_b, yq_g, yq_b, di_g, di_b, dq_g, dq_b;
    real ii_re, ii_im, iq_re, iq_im, self_g, low_b, high_b;
    real m11_re, m11_im, m12_re, m12_im, m22_re, m22_im, det_re, det_im;
    real a_re, a_im, b_re, b_im, x_re, x_im, y_re, y_im, t_re, t_im;
    real ratio_re, ratio_im, base_phase, base_db, out_phase, out_db, imbalance;

    analog begin
        w = 2 * `M_PI * freq;
        g1 = 1 / r1;
        b1 = w * c1;
        g2 = 1 / r2;
        b2 = w * c2;
        bf = w * c_feed;

        // units switched on, binary weights 1, 2, 4, 8 and 16
        on = (code % 2) * 1 + ((code / 2) % 2) * 2 + ((code / 4) % 2) * 4
            + ((code / 8) % 2) * 8 + ((code / 16) % 2) * 16;

        // unit switched off: MIM in series with rppd and the switch drain
        bottom_g = 1 / unit_r;
        bottom_b = w * switch_c;
        z_re = `DIV_RE(1, 0, bottom_g, bottom_b);
        z_im = `DIV_IM(1, 0, bottom_g, bottom_b) - 1 / (w * unit_c);
        off_g = `DIV_RE(1, 0, z_re, z_im);
        off_b = `DIV_IM(1, 0, z_re, z_im);

        // unit switched on: the switch bridges the rppd
        bottom_g = 1 / unit_r + 1 / switch_r;
        z_re = `DIV_RE(1, 0, bottom_g, bottom_b);
        z_im = `DIV_IM(1, 0, bottom_g, bottom_b) - 1 / (w * unit_c);
        on_g = `DIV_RE(1, 0, z_re, z_im);
        on_b = `DIV_IM(1, 0, z_re, z_im);

        // output load without the bank
        coil_r = 2 * `M_PI * coil_f0 * coil_l / coil_q;
        coil_g = `DIV_RE(1, 0, coil_r, w * coil_l);
        coil_b = `DIV_IM(1, 0, coil_r, w * coil_l);
        load_g = g_out + g_drive + coil_g;
        load_b = w * (c_out + c_drive) + coil_b;

        // I banks sit at the balanced code, Q banks follow the code
        yi_g = load_g + balanced * on_g + (bank - balanced) * off_g;
        yi_b = load_b + w * c_skew + balanced * on_b + (bank - balanced) * off_b;
        yq_g = load_g + on * on_g + (bank - on) * off_g;
        yq_b = load_b + on * on_b + (bank - on) * off_b;

        // output nodes: i_p = (g2 a - j b2 b) / di, q_p = -(g2 b + j b2 a) / dq
        di_g = g2 + yi_g;
        di_b = b2 + yi_b;
        dq_g = g2 + yq_g;
        dq_b = b2 + yq_b;
        ii_re = `DIV_RE(1, 0, di_g, di_b);
        ii_im = `DIV_IM(1, 0, di_g, di_b);
        iq_re = `DIV_RE(1, 0, dq_g, dq_b);
        iq_im = `DIV_IM(1, 0, dq_g, dq_b);

        // first-stage nodes a (lowpass) and b (highpass) with the outputs eliminated
        self_g = g1 + g2;
        low_b = b1 + b2 + bf + w * c_low;
        high_b = b1 + b2 + w * c_high;
        m11_re = self_g - g2 * g2 * ii_re + b2 * b2 * iq_re;
        m11_im = low_b - g2 * g2 * ii_im + b2 * b2 * iq_im;
        m22_re = self_g - g2 * g2 * iq_re + b2 * b2 * ii_re;
        m22_im = high_b - g2 * g2 * iq_im + b2 * b2 * ii_im;
        m12_re = -g2 * b2 * (ii_im - iq_im);
        m12_im = g2 * b2 * (ii_re - iq_re);

        // solve with unit drive on in_p and its inverse on in_n, which feed a through g1 + j bf and b through j b1
        det_re = `MUL_RE(m11_re, m11_im, m22_re, m22_im) - `MUL_RE(m12_re, m12_im, m12_re, m12_im);
        det_im = `MUL_IM(m11_re, m11_im, m22_re, m22_im) - `MUL_IM(m12_re, m12_im, m12_re, m12_im);
        t_re = g1 * m22_re - bf * m22_im + b1 * m12_im;
        t_im = g1 * m22_im + bf * m22_re - b1 * m12_re;
        a_re = `DIV_RE(t_re, t_im, det_re, det_im);
        a_im = `DIV_IM(t_re, t_im, det_re, det_im);
        t_re = -b1 * m11_im - g1 * m12_re + bf * m12_im;
        t_im = b1 * m11_re - bf * m12_re - g1 * m12_im;
        b_re = `DIV_RE(t_re, t_im, det_re, det_im);
        b_im = `DIV_IM(t_re, t_im, det_re, det_im);

        // LO buffer bases
        t_re = g2 * a_re + b2 * b_im;
        t_im = g2 * a_im - b2 * b_re;
        x_re = `MUL_RE(t_re, t_im, ii_re, ii_im);
        x_im = `MUL_IM(t_re, t_im, ii_re, ii_im);
        t_re = -(g2 * b_re - b2 * a_im);
        t_im = -(g2 * b_im + b2 * a_re);
        y_re = `MUL_RE(t_re, t_im, iq_re, iq_im);
        y_im = `MUL_IM(t_re, t_im, iq_re, iq_im);

        // imbalance at the bases, I leading Q by 90 degrees when balanced
        ratio_re = `DIV_RE(x_re, x_im, y_re, y_im);
        ratio_im = `DIV_IM(x_re, x_im, y_re, y_im);
        base_phase = atan2(ratio_im, ratio_re) * 180 / `M_PI - 90;
        base_db = 10 * log(ratio_re * ratio_re + ratio_im * ratio_im);

        // limiting buffers compress the amplitude error and turn it into phase, their loads pull the phase,
        // and the macro adds its own shift
        out_db = base_db / compression;
        out_phase = base_phase * (1 + pull) + ampm * base_db + lobuf_shift;

        // detector: the port skew moves the zero by skew d / 2 for a fractional imbalance d
        imbalance = pow(10, out_db / 20) - 1;

        V(phase) <+ out_phase;
        V(amplitude) <+ out_db;
        V(detector) <+ det_gain * (out_phase - det_zero - det_skew * imbalance / 2);
    end
endmodule
