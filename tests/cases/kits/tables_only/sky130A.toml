# A test input: kits/sky130A.toml with only its name, supply, devices and gm/ID table set-up
# (cut from that file), as a kit file was before it described the block.

name = "sky130A"
vdd = 1.8
signoff_kit = "sky130A"

[devices]
nmos = "sky130_fd_pr__nfet_01v8"
pmos = "sky130_fd_pr__pfet_01v8"
resistor = "sky130_fd_pr__res_generic_po"
resistor_high = "sky130_fd_pr__res_xhigh_po_0p35"
mim = "sky130_fd_pr__cap_mim_m3_1"
prefix = "X"
mos_pins = ["d", "g", "s", "b"]
mim_pins = ["c0", "c1"]
min_l_um = 0.15
min_w_um = 0.42

# Source and drain geometry, as the kit's schematics write it on every device (the models
# give a device without as, ad, ps and pd no junctions): each of the int((nf + 2)/2) source
# and int((nf + 1)/2) drain strips is z1 long.
[tables]
family = "bsim4"
# the models set .option scale=1u, so W and L are written in um
size_unit = ""
width_um = 10.0
lengths_um = [0.15, 0.25, 0.35, 0.5, 1.0, 2.0]
vgs_step = 0.02
vgs_max = 1.8
vds = [0.05, 0.1, 0.2, 0.35, 0.5, 0.65, 0.8, 0.95, 1.1, 1.25, 1.4, 1.6, 1.8]
vsb = [-0.6, -0.5, -0.4, -0.3, -0.2, -0.1, 0.0, 0.2, 0.4]
temperatures = [-40, 27, 125]
corners = ["tt", "ss", "ff"]
noise_vgs_step = 0.05
noise_frequency = 1e8
spiceinit = []
# The FET part of each corner section of the combined library, which alone loads in a
# tenth of the time of the whole section.
model_lines = [
    ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ".include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_{section}.spice",
    ".include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice",
    ".include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice",
    ".include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice",
    ".include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice",
]
section_file = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
sections = { tt = "tt", ss = "ss", ff = "ff" }
model_files = [
    "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_{section}.spice",
    "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice",
    "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice",
    "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice",
    "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice",
]
opvar = { nmos = "@m.{instance}.msky130_fd_pr__nfet_01v8[{name}]", pmos = "@m.{instance}.msky130_fd_pr__pfet_01v8[{name}]" }
noise_source = { nmos = "onoise.m.{instance}.msky130_fd_pr__nfet_01v8.id", pmos = "onoise.m.{instance}.msky130_fd_pr__pfet_01v8.id" }

# GDS layer and datatype under the names of the kit's layer properties (libs.tech/klayout/tech/
# sky130A.lyp), where a name without a purpose is the drawing layer
