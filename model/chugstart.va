`include "constants.vams"
`include "disciplines.vams"

`define STAGES 18

module chugstart_avg(vin, vss, vcp);
  inout vin, vss, vcp;
  electrical vin, vss, vcp;
  electrical [1:`STAGES] stage;
  electrical cycles;

  // ring: frequency at a reference supply and its exponential slope
  parameter real ring_hz = 1e3 from (0:inf);
  parameter real ring_supply = 0.1 from (0:inf);
  parameter real ring_slope = 0.02 from (0:inf);

  // charge the ring, the clocks and the plate drivers draw from vin each cycle
  parameter real cycle_charge = 0 from [0:inf);

  // stages 1 to first_stages, then the rest: transfer capacitance, open-circuit
  // step as a share of vin, branch capacitance, and the share of a branch's
  // mean charge that follows the stage input
  parameter integer first_stages = 6 from [1:`STAGES];
  parameter real first_transfer = 1e-12 from (0:inf);
  parameter real first_step = 1 from (0:inf);
  parameter real first_branch = 5e-12 from (0:inf);
  parameter real first_share = 0.5 from [0:1];
  parameter real last_transfer = 1e-12 from (0:inf);
  parameter real last_step = 1 from (0:inf);
  parameter real last_branch = 5e-12 from (0:inf);
  parameter real last_share = 0.5 from [0:1];

  // output diode, subthreshold, body on vcp
  parameter real diode_saturation = 1e-12 from (0:inf);
  parameter real diode_ideality = 1.3 from [1:inf);

  // detector draw from vcp, zero without a detector
  parameter real detector_current = 0 from [0:inf);
  parameter real detector_scale = 0.1 from (0:inf);

  real vt, supply, frequency, drop, transfer, step, storage;
  genvar k;

  analog begin
    vt = $vt;
    supply = V(vin, vss);
    frequency = ring_hz * limexp((supply - ring_supply) / ring_slope);

    // input current of the clocks and plates
    I(vin, vss) <+ cycle_charge * frequency;

    // cycle count, in millivolts a cycle
    I(cycles, vss) <+ ddt(1e-3 * V(cycles, vss));
    I(cycles, vss) <+ -1e-6 * frequency;

    // ladder: I = 2 f C_t (V_in + s vin - V_out)
    I(vin, stage[1]) <+ 2 * frequency * first_transfer * (V(vin, stage[1]) + first_step * supply);
    for (k = 2; k <= `STAGES; k = k + 1) begin
      if (k <= first_stages) begin
        transfer = first_transfer;
        step = first_step;
      end else begin
        transfer = last_transfer;
        step = last_step;
      end
      I(stage[k - 1], stage[k]) <+ 2 * frequency * transfer * (V(stage[k - 1], stage[k]) + step * supply);
    end

    // stage storage: the two branches of stage k hold 2 C (V_in share + V_out (1 - share))
    for (k = 1; k <= `STAGES; k = k + 1) begin
      if (k <= first_stages)
        storage = 2 * first_branch * (1 - first_share);
      else
        storage = 2 * last_branch * (1 - last_share);
      if (k < `STAGES) begin
        if (k + 1 <= first_stages)
          storage = storage + 2 * first_branch * first_share;
        else
          storage = storage + 2 * last_branch * last_share;
      end
      I(stage[k], vss) <+ ddt(storage * V(stage[k], vss));
    end

    // output diode
    drop = V(stage[`STAGES], vcp);
    I(stage[`STAGES], vcp) <+ diode_saturation * limexp(drop / (diode_ideality * vt)) * (1 - limexp(-drop / vt));

    // detector
    I(vcp, vss) <+ detector_current * limexp(V(vcp, vss) / detector_scale);
  end
endmodule
