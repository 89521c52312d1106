# Decks of the model bench

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent

OTA_LOADS = {
    # ota1 drives Rf and Cf into its virtual ground, and R1 into X, where R2 and R3 end on
    # the virtual ground and the output of ota2
    1: """xres{copy} g g g g {out}p g {out}n g {out}p x{copy}p {out}n x{copy}n x{copy}p g x{copy}n g g x{copy}p g x{copy}n 0 res_array
xcap{copy} g {out}p g {out}n g g g g x{copy}p x{copy}n t4 t3 t2 t1 t0 0 vtrim 0 cap_array""",
    # ota2 drives C2 into its virtual ground, the mixer, and R3 into X, where R1 and R2 end on
    # the output of ota1 and the virtual ground
    2: """xres{copy} g g g g g g g g g x{copy}p g x{copy}n x{copy}p g x{copy}n g {out}p x{copy}p {out}n x{copy}n 0 res_array
xcap{copy} g g g g g {out}p g {out}n x{copy}p x{copy}n t4 t3 t2 t1 t0 0 vtrim 0 cap_array
rload{copy} {out}p {out}n 2k
cload{copy} {out}p {out}n 2p""",
}

OTA_WIRES = """cw{copy}1 {out}p 0 40f
cw{copy}2 {out}n 0 40f
cw{copy}3 x{copy}p 0 30f
cw{copy}4 x{copy}n 0 30f"""


def drive_nodesets(prefixes, netlist, root=ROOT):
    """The filter's nodesets of cap_array's trim drive and plates, for each copy of cap_array named.

    Without them every operating point starts the drive's enables from zero and needs gmin
    stepping. They read the parameter code. A netlist without the drive (a stand-in) gets none,
    because a nodeset expression on a missing node is a syntax error in ngspice.
    """
    if ".subckt cap_bit_drive" not in pathlib.Path(netlist).read_text().lower():
        return ""
    text = (root / "benches" / "op_setup_trim.inc").read_text()
    lines = [line for line in text.splitlines() if line.startswith(".nodeset")]
    if not lines or not all("xdut.xcore.xcap." in line for line in lines):
        raise ValueError("benches/op_setup_trim.inc: no nodesets on xdut.xcore.xcap")
    return "\n".join(line.replace("xdut.xcore.xcap.", prefix) for prefix in prefixes for line in lines)


def trim_sources(code):
    """Trim pins held at one code, from a supply of their own so the amplifiers' power stays apart."""
    lines = ["vtrim vtrim 0 {vdd}"]
    for bit in range(4, -1, -1):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vt{bit} t{bit} 0 {level}")
    return "\n".join(lines)


def header(title, signoff_header, netlist):
    return f"""{title}
.include {signoff_header}
.include {netlist}
"""


def units(signoff_header, netlist, design):
    side = f"{design.capacitor_side_um:.3f}u"
    return header("model units: rppd and cap_cmim at the corner", signoff_header, netlist) + f"""
vmid mid 0 {{vdd/2}}

* 2.0 kohm unit, driven at one end
vunit unit_a 0 dc {{vdd/2}} ac 1
vunit_b unit_b mid dc 0
xunit unit_a unit_b 0 rppd w={design.resistor_width_um}u l={design.resistor_length_um}u b=0 m=1

* 1.8 kohm input resistor
vinput input_a 0 dc {{vdd/2}} ac 1
vinput_b input_b mid dc 0
xinput input_a input_b 0 rppd w={design.resistor_width_um}u l={design.input_resistor_length_um}u b=0 m=1

* one MIM unit of side {side}
vcap cap_a 0 dc {{vdd/2}} ac 1
vcap_b cap_b mid dc 0
xcap cap_a cap_b cap_cmim w={side} l={side} m=1

.control
ac lin 1 10meg 10meg
let omega = 2*pi*frequency
let unit_ohm = real(1/i(vunit_b))
let unit_end_f = imag(-i(vunit) - i(vunit_b))/omega
let input_ohm = real(1/i(vinput_b))
let input_end_f = imag(-i(vinput) - i(vinput_b))/omega
let cap_f = imag(i(vcap_b))/omega
echo "unit_ohm = $&unit_ohm"
echo "unit_end_f = $&unit_end_f"
echo "input_ohm = $&input_ohm"
echo "input_end_f = $&input_end_f"
echo "cap_f = $&cap_f"
.endc
.end
"""


# reference current of each amplifier from bias_tree's mirrors
BIAS_UA = {1: 20, 2: 10}

# starting point of each amplifier, the values of op_setup.inc
# Without it ota1's operating point at ss_cold failed gmin and source stepping. Inner nodes
# get plain numbers, which a stand-in without them only warns about.
OTA_NODESETS = {
    1: """.nodeset v(xota{copy}.x1)=0.622 v(xota{copy}.x2)=0.622 v(xota{copy}.cz1)=0.622 v(xota{copy}.cz2)=0.622
.nodeset v(xota{copy}.cms)=0.540 v(xota{copy}.sl)=0.499 v(xota{copy}.cl)=0.565 v(xota{copy}.su)=0.009
.nodeset v(xota{copy}.vs2)=1.077 v(xota{copy}.pdb)=1.08 v(cm{copy})={{0.48*vdd}} v(ib{copy})={{0.35*vdd}}""",
    2: """.nodeset v(xota{copy}.x1)=0.635 v(xota{copy}.x2)=0.635 v(xota{copy}.z1)=0.635 v(xota{copy}.z2)=0.635
.nodeset v(xota{copy}.vcas)=0.721 v(xota{copy}.bal)=0.550 v(xota{copy}.sl)=0.495 v(xota{copy}.cl)=0.592
.nodeset v(xota{copy}.su)=0.003 v(xota{copy}.pdb)=1.08 v(cm{copy})={{0.49*vdd}} v(ib{copy})={{0.37*vdd}}""",
}


def amplifier(stage, signoff_header, netlist, code):
    """One amplifier in its load twice: driven at its gates, and driven by a current at its outputs."""
    copies = []
    for copy, out in (("a", "oa"), ("b", "ob")):
        load = OTA_LOADS[stage].format(copy=copy, out=out)
        wires = OTA_WIRES.format(copy=copy, out=out)
        copies.append(f"""xota{copy} g{copy}p g{copy}n {out}p {out}n ib{copy} vcm cm{copy} cm{copy} 0 vdd{copy} 0 ota{stage}
iib{copy} vbias ib{copy} dc {BIAS_UA[stage]}u
{OTA_NODESETS[stage].format(copy=copy)}
vdd{copy} vdd{copy} 0 {{vdd}}
{load}
{wires}

* DC feedback only, so the outputs sit at vcm and the gates at the same common mode
lf{copy}p {out}p g{copy}n 1e6
lf{copy}n {out}n g{copy}p 1e6""")

    return header(f"model ota{stage}: open loop in its load", signoff_header, netlist) + f"""
* AC grounds for the network ends on virtual grounds and low-impedance nodes
* The virtual grounds carry a small signal in the filter and the output of the other OTA
* has a low impedance, and both are taken as AC grounds here.
vg g 0 {{vdd/2}}
vvcm vcm 0 {{vdd/2}}
vbias vbias 0 {{vdd}}

* trim pins
{trim_sources(code)}
.param code={code}
{drive_nodesets(("xcapa.", "xcapb."), netlist)}

* copy a, driven at its gates for gain, input capacitance and noise
{copies[0]}
cdap gap dap 1
cdan gan dan 1
vdrive dap dan dc 0 ac 1
rdap dap 0 1g noisy=0
rdan dan 0 1g noisy=0

* copy b, gates at AC ground, current into its outputs
{copies[1]}
cgbp gbp 0 1
cgbn gbn 0 1
iout_p 0 obp dc 0 ac 1
iout_n 0 obn dc 0 ac -1

.control
op
let out_cm_mv = ((v(oap) + v(oan))/2 - v(vdda)/2)*1e3
let out_cm_b_mv = ((v(obp) + v(obn))/2 - v(vddb)/2)*1e3
let in_cm_mv = ((v(gap) + v(gan))/2 - v(vdda)/2)*1e3
let power_mw = -i(vdda)*v(vdda)*1e3
let ib_v = v(iba)
echo "out_cm_mv = $&out_cm_mv"
echo "out_cm_b_mv = $&out_cm_b_mv"
echo "in_cm_mv = $&in_cm_mv"
echo "power_mw = $&power_mw"
echo "ib_v = $&ib_v"

ac dec 20 1k 200meg
let gain = v(oap,oan)/v(gap,gan)
let impedance = v(obp,obn)/2
let admittance = -2*i(vdrive)/v(gap,gan)
set filetype=ascii
write ota{stage}.raw gain impedance admittance

* one point at 1 MHz; the load resistors add well under 0.1 % of the power there
noise v(oap,oan) vdrive dec 1 1meg 1meg
setplot noise1
let noise_nv = inoise_spectrum*1e9
echo "noise_nv = $&noise_nv"
.endc
.end
"""


def bias(signoff_header, netlist, ib1_v, ib2_v):
    return header("model bias_tree: supply current", signoff_header, netlist) + f"""
vdd vdd 0 {{vdd}}
ib 0 ibias dc 10u
rib ibias 0 10meg
cib ibias 0 1p
xbias ibias ib1 ib2 vdd vdd vcm 0 vdd 0 bias_tree

* the OTAs' bias inputs, held where the amplifier runs found them
vib1 ib1 0 {ib1_v:.6f}
vib2 ib2 0 {ib2_v:.6f}

.control
op
let power_mw = -i(vdd)*v(vdd)*1e3
let vcm_mv = (v(vcm) - v(vdd)/2)*1e3
echo "power_mw = $&power_mw"
echo "vcm_mv = $&vcm_mv"
.endc
.end
"""


def response(signoff_header, netlist, root):
    return header("model filter: response from the DAC EMF", signoff_header, netlist) + f"""
.include {root}/ip/txfilter.sp
.include {root}/benches/dac_load.inc
.include {root}/benches/bias_feed.inc

vdd vdd 0 {{vdd}}

* DAC EMF, differential around VDD/2
vcm emfc 0 {{vdd/2}}
vdp emfp emfc dc 0 ac 0.5
vdn emfc emfn dc 0 ac 0.5

xdut inp inn outp outn ibias pd trim4 trim3 trim2 trim1 trim0 vdd 0 txfilter
.include {root}/benches/trim_code.inc
.include {root}/benches/pd_pin.inc
.include {root}/benches/op_setup.inc

.control
op
set core = xdut.xcore
.include {root}/benches/op_state.inc

ac dec 100 1k 300meg
let response = v(outp,outn)/v(emfp,emfn)
set filetype=ascii
write filter.raw response

* -3 dB as the ac bench reads it, to check the reading from the raw file
let hdb = db(response)
meas ac gain_lf find hdb at=10k
let hnorm = hdb - gain_lf
meas ac f3db when hnorm=-3 fall=1
echo "f3db_hz = $&f3db"
.endc
.end
"""


def trim_sweep(signoff_header, netlist, root):
    """The trim bench's deck, on the corner's header and netlist, with paths from the root."""
    text = (root / "benches" / "trim.sp").read_text()
    body = text.split("\n", 1)[1]
    for folder in ("ip", "benches"):
        body = body.replace(f".include {folder}/", f".include {root}/{folder}/")
    return header("trim: the filter at every trim code", signoff_header, netlist) + body


def cap_parasitics(signoff_header, netlist):
    """cap_array alone at every trim code, each plate's capacitance to ground at 1 MHz.

    Copy a drives the bottom plates of Cf and C2 and one side of C1 with the other plates at AC
    ground, and copy b drives the top plates. Every plate sits at VDD/2 as in the filter.
    """
    plates = []
    for copy, driven in (("a", ("fb", "cb", "ka")), ("b", ("ft", "ct"))):
        for plate in ("ft", "fb", "gt", "gb", "ct", "cb", "dt", "db", "ka", "kb"):
            level = "ac 1" if plate in driven else ""
            plates.append(f"v{plate}{copy} {plate}{copy} 0 dc {{vdd/2}} {level}".rstrip())
        plates.append(f"x{copy} ft{copy} fb{copy} gt{copy} gb{copy} ct{copy} cb{copy} dt{copy} db{copy} "
                      f"ka{copy} kb{copy} trim4 trim3 trim2 trim1 trim0 0 vdd 0 cap_array")
    body = "\n".join(plates)
    return header("model cap_array: plate capacitance to ground at every trim code", signoff_header, netlist) + f"""
vdd vdd 0 {{vdd}}
.param code=13
etrim4 trim4 0 vdd 0 {{floor(code/16) - 2*floor(code/32)}}
etrim3 trim3 0 vdd 0 {{floor(code/8) - 2*floor(code/16)}}
etrim2 trim2 0 vdd 0 {{floor(code/4) - 2*floor(code/8)}}
etrim1 trim1 0 vdd 0 {{floor(code/2) - 2*floor(code/4)}}
etrim0 trim0 0 vdd 0 {{code - 2*floor(code/2)}}

{body}
{drive_nodesets(("xa.", "xb."), netlist)}

.control
shell rm -f parasitics.txt
let k = 0
while k < 32
  alterparam code = $&k
  reset
  ac lin 1 1meg 1meg
  let omega = 2*pi*frequency
  let cf = imag(i(vfta))/omega
  let cf_bottom = imag(-i(vfba))/omega - cf
  let cf_top = imag(-i(vftb))/omega - cf
  let c2 = imag(i(vcta))/omega
  let c2_bottom = imag(-i(vcba))/omega - c2
  let c2_top = imag(-i(vctb))/omega - c2
  let c1 = imag(i(vkba))/omega
  let c1_side = imag(-i(vkaa))/omega - c1
  echo "code $&k cf $&cf cf_top $&cf_top cf_bottom $&cf_bottom c2 $&c2 c2_top $&c2_top c2_bottom $&c2_bottom c1 $&c1 c1_side $&c1_side" >> parasitics.txt
  let k = k + 1
end
.endc
.end
"""
