`include "disciplines.vams"

// square-law NMOS with a smooth overdrive, so that the benches' copies report vds, vdss and ids as the kit's PSP does
module standin_nmos(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;
    (*type="instance"*) parameter real w = 1e-6 from (0:inf);
    (*type="instance"*) parameter real l = 1e-6 from (0:inf);
    (*type="instance"*) parameter real ng = 1 from [1:inf);
    parameter real vth = 0.4;
    parameter real kp = 200e-6;
    (*desc="drain-source voltage", units="V"*) real vds;
    (*desc="saturation voltage", units="V"*) real vdss;
    (*desc="drain current", units="A"*) real ids;

    analog begin
        vds = V(d, s);
        vdss = 0.05 * ln(1 + exp((V(g, s) - vth) / 0.05));
        ids = kp * w / l * 0.5 * vdss * vdss * tanh(vds / 0.02);
        I(d, s) <+ ids;
    end
endmodule
