import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/dpa.sv", "rtl/dtc_code.sv")
LINES = 23

# d_cosim under ivlng passes at most 32 bits a port, so this wrapper carries only what the
# period detector needs: the select and the detector lines
WRAPPER = """`timescale 1ps / 1ps

module detector_read (
    input  logic [2:0]  in,
    output logic [24:0] out
);

    logic clk_logic, early, rst_n;
    logic [1:0] select;
    logic [11:0] detector_code;
    logic [22:0] d;

    assign {clk_logic, early, rst_n} = in;
    assign out = {select, d};

    dpa logic_core (
        .clk_logic, .rst_n, .enable(1'b1), .start_in_tracking(1'b0),
        .default_a_rise(12'd1000), .default_b_rise(12'd2775),
        .default_a_fall(12'd1000), .default_b_fall(12'd2775),
        .default_detector(12'd2000), .cycles_per_select(8'd16), .fine_gear(3'd5),
        .ratio(10'd217), .mean_addend(12'd560),
        .early, .read_request(1'b0),
        .select, .detector_code, .a_rise(), .b_rise(), .a_fall(), .b_fall(),
        .read_t0(), .read_t1(), .read_t2(), .read_t3(), .read_busy(), .read_done(),
        .converged(), .range_exhausted()
    );

    dtc_code lines (.code(detector_code), .lines(d));

endmodule
"""


def build(folder):
    """Compile the read wrapper with the dpa rtl into a vvp for d_cosim."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "detector_read.sv"
    source.write_text(WRAPPER)
    output = folder / "detector_read.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output), str(source)]
                            + [str(ROOT / path) for path in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise RuntimeError(f"iverilog failed on the read wrapper: {result.stderr.strip()}")
    return output


def spice(vvp, level, clock="clk_logic", early="early", reset="rst_n", delay=20e-12,
          edge=40e-12):
    """Bridges and d_cosim instance; drives nets sel0, sel1 and d0..d22 from 0 to level."""
    vvp = str(vvp)
    if '"' in vvp or " " in vvp:
        raise ValueError(f"vvp path {vvp!r} holds a quote or a space")
    outputs = ["sel1", "sel0"] + [f"d{k}" for k in range(LINES - 1, -1, -1)]
    digital = " ".join(f"read_{name}" for name in outputs)
    analog = " ".join(outputs)
    threshold = level / 2
    return "\n".join([
        f"aread_in [{clock} {early} {reset}] [read_clk read_early read_reset] read_adc",
        f".model read_adc adc_bridge(in_low={threshold:.4g} in_high={threshold:.4g} "
        f"rise_delay={delay:.4g} fall_delay={delay:.4g})",
        f"aread [read_clk read_early read_reset] [{digital}] read_logic",
        f'.model read_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={delay:.4g}',
        f"aread_out [{digital}] [{analog}] read_dac",
        f".model read_dac dac_bridge(out_low=0 out_high={level:.4g} out_undef={threshold:.4g} "
        f"t_rise={edge:.4g} t_fall={edge:.4g})",
    ]) + "\n"
