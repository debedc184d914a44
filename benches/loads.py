"""Filter testbench whose expander outputs drive the comparator, trim DAC and rms path of the detector."""

from tb import BIAS_PINS, BPF_BIAS, ROOT, iref_amps, run, settle

LOADED_CELLS = ["bias", "gm", "calsw", "lcomp", "ldi1", "ldi2", "ldi3", "ldi4", "oex", "absv", "rms", "cmp", "tdac"]
STATE_BUFFERS = ["xf.b1", "xf.b2", "xf.b3", "xf.b4"]
GM_DEVICES = ["@m.xf.xgm.xp1.msky130_fd_pr__pfet_01v8_lvt[id]",
              "@m.xf.xgm.xp2.msky130_fd_pr__pfet_01v8_lvt[id]"]


def loaded_testbench(env, common_mode=0.5, input_line="vin inp inm dc 0 ac 1m", cal="0", inm_ac=""):
    """Bias, calibration switch and filter, inputs through 100 kOhm, outputs into their next stages.

    i(vyp), i(vyn), i(vrp) and i(vrn) are the currents that the expanders sink.
    inm_ac is an ac part of the source that holds inm at the common mode.
    """
    vdd = env["vdd"]
    common = f"vcm inm 0 dc {common_mode} {inm_ac}".rstrip()
    return f"""
.include {env['header']}
.include {env['netlist']}
.include {ROOT / 'cells' / 'bpf.spice'}
vdd vdd 0 {vdd}
iref vdd iref {iref_amps(env['temp']):.4e}
ven en 0 {vdd}
vcal cal 0 {cal}
{common}
{input_line}
rp inp gp 100k
rn inm gn 100k
vdone done 0 {vdd}
xsw vdd 0 gp gn cal done preset calsw
xb vdd 0 iref en cal {BIAS_PINS} bias
xf vdd 0 gp gn yp yn rp rn preset {BPF_BIAS} bpf

* expander outputs into their loads
vyp iyp yp 0
vyn iyn yn 0
vrp irp rp 0
vrn irn rn 0

* logic outputs after calibration, mid trim code
veq eq 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* slicer, trim and rms path as in the detector
xa vdd 0 irp irn ia1 ia2 iabs1 iabs2 absv
xr vdd 0 ia1 ia2 done ihys irms1 irms2 irms3 irms4 rms
xc iyp iyn ihys eq cmpo icmp en vdd 0 cmp
xt iyp iyn trim4 trim3 trim2 trim1 trim0 cal itdac 0 tdac
ccmpo cmpo 0 2f
"""


def loaded_response(env, make_body, tag, sweep):
    """Settle a loaded testbench, then write the magnitude of iyp - iyn per mV of input over an ac sweep.

    make_body(cal) gives the testbench; the settling run takes it with the
    calibration boost first, as settle() does.
    """
    folder = env["folder"]
    nodeset = settle(env, make_body, f"settle_{tag}")
    response = folder / f"ac_{tag}.txt"
    deck = f"""* {tag}
{make_body("0")}
.include {nodeset}
.control
set num_threads=1
{sweep}
let y = mag(i(vyp) - i(vyn)) / 1m
wrdata {response} y
.endc
.end
"""
    run(deck, f"ac_{tag}", folder)
    return response


def state_probes(prefix=""):
    """A copy of one expander unit on each state, read as i(vstate1) to i(vstate4).

    Each unit's source follows its buffer output through a unity voltage
    source, so the probes draw nothing from the filter. prefix is the path of
    the instance that holds the filter and its bias, such as "xdut.".
    """
    lines = []
    for number, node in enumerate(STATE_BUFFERS, 1):
        lines += [f"estate{number} scopy{number} 0 {prefix}{node} 0 1",
                  f"vstate{number} vdd sdrain{number} 0",
                  f"xstate{number} sdrain{number} {prefix}io scopy{number} 0 sky130_fd_pr__nfet_01v8 "
                  "w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    return "\n".join(lines)
