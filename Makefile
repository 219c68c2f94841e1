# LEIRA-DRIVE build, simulation and sign-off

CELLS := input_stage mid_limiter xshift_pair offset_servo output_stage output_stage_hv bias_cell
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CHAIN_INSTANCE := xdut vcc 0 inp inn outp outn xcp xcn iswing iref leira_drive

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
PROBES := build/probes/leira_drive_npn.inc build/probes/leira_drive_rppd.inc \
  build/probes/bias_cell_npn.inc
NODESET := build/nodeset/leira_drive.inc
BIAS_INSTANCE := xbias vcccell 0 iref iswing nb nb vbn vbn vcas vbt vcccell bias_cell

.PHONY: all hv model netlists layout layout-plot layout-rules sim test pytest signoff pending ladder crossed plots datasheet model-records schematic-match clean
.DELETE_ON_ERROR:

all: netlists $(PROBES) $(NODESET) hv benches/prbs7_source.inc layout model

# the model compiled with its default parameters; its bench fits them at each corner
model: build/model/leira_drive.vvp

build/model/leira_drive.vvp: model/leira_drive.sv model/tb_leira_drive.sv
	@mkdir -p $(@D)
	: > $(@D)/model_parameters.svh
	iverilog -g2012 -I $(@D) -o $@ $^

netlists: $(NETLISTS) $(LVS_NETLISTS)

# xschem netlists: wire loads kept for simulation, dropped for LVS
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) $(abspath $<) > $(@D)/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; exit 1; }

build/lvs/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' \
	  -o $(abspath $(@D)) $(abspath $<) > $(@D)/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; exit 1; }

# output stage layout: kit PCells from KLayout, one process each, placed and wired by Magic
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PCELL_npn13g2_nx4 := npn13G2 Nx=4
PCELL_npn13g2_nx8 := npn13G2 Nx=8
PCELL_npn13g2_nx10 := npn13G2 Nx=10
PCELL_nmos_w20_l0p5_ng10 := nmos w=20u l=0.5u ng=10
PCELL_nmos_w20_l0p13_ng10 := nmos w=20u l=0.13u ng=10
PCELL_rppd_w8_l0p5 := rppd w=8u l=0.5u b=0
PCELL_rppd_w10_l0p5 := rppd w=10u l=0.5u b=0
PCELL_rppd_w4p5_l0p595 := rppd w=4.5u l=0.595u b=0
PCELL_rppd_w10_l1p655 := rppd w=10u l=1.655u b=0
PCELL_rppd_w1_l4p4 := rppd w=1u l=4.4u b=0
PCELL_rppd_w1_l7 := rppd w=1u l=7u b=0
PCELL_rppd_w1_l19p19 := rppd w=1u l=19.19u b=0
PCELL_cmim_w57p7 := cmim w=57.7u l=57.7u
PCELL_cmim_w23_l53 := cmim w=23u l=53u
PCELLS := $(patsubst PCELL_%,build/layout/cells/%.gds,$(filter PCELL_%,$(.VARIABLES)))

layout: build/layout/output_stage.gds

# wide-metal spacing rules of the drawn stage, which the kit's deck misses between
# two wide lines (tools/metal_space_rules.py says how)
layout-rules: build/layout/output_stage.gds tools/metal_space_rules.py
	$(KLAYOUT_PYTHON) tools/metal_space_rules.py $<

# picture of the drawn stage, committed with its generator
layout-plot: build/layout/output_stage.gds tools/plot_layout.py
	$(KLAYOUT_PYTHON) tools/plot_layout.py $< --out doc/output_stage_layout.png

# The kit's PCell library writes a fixed file name under the temporary folder, so each
# PCell gets a folder of its own, which lets make -j and several trees build at once.
build/layout/cells/%.gds: tools/pcell.py
	@mkdir -p $(@D)/tmp.$*
	TMPDIR=$(abspath $(@D))/tmp.$* $(KLAYOUT_PYTHON) tools/pcell.py $* $(PCELL_$*) --out $@

build/layout/output_stage.gds: layout/output_stage.tcl $(PCELLS)
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/output_stage.tcl) > magic.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/magic.log"; exit 1; }

# the driver's benches simulate the extracted output stage, so its probes follow that netlist
CHAIN_NETLISTS := $(filter-out build/netlist/output_stage.spice build/netlist/output_stage_hv.spice,$(NETLISTS)) \
  build/extracted/output_stage_merged.spice

build/extracted/output_stage.spice: build/layout/output_stage.gds build/lvs/output_stage.spice signoff/output_stage.toml
	signoff extract signoff/output_stage.toml > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }

# the chain's benches take the extraction with its parallel MOS fingers merged (signoff/leira_drive.toml)
build/extracted/output_stage_merged.spice: build/extracted/output_stage.spice tools/merge_parallel.py
	$(PYTHON) tools/merge_parallel.py $< --out $@

build/probes/leira_drive_npn.inc: spice/leira_drive.spice $(CHAIN_NETLISTS) tools/probes.py
	$(PYTHON) tools/probes.py --instance '$(CHAIN_INSTANCE)' --save $@ \
	  --list $(@D)/leira_drive_npn.txt spice/leira_drive.spice $(CHAIN_NETLISTS)

# rppd currents in an include of their own, for the ratings bench only
build/probes/leira_drive_rppd.inc: spice/leira_drive.spice $(CHAIN_NETLISTS) tools/probes.py
	$(PYTHON) tools/probes.py --kind rppd --instance '$(CHAIN_INSTANCE)' --save $@ \
	  --list $(@D)/leira_drive_rppd.txt spice/leira_drive.spice $(CHAIN_NETLISTS)

# operating-point seed for the driver's benches, the chain settled after a supply ramp at tt
$(NODESET): spice/leira_drive.spice $(CHAIN_NETLISTS) benches/fixture.inc benches/pins.inc tools/nodeset.py
	$(PYTHON) tools/nodeset.py --out $@ $(CHAIN_NETLISTS)

build/probes/bias_cell_npn.inc: build/netlist/bias_cell.spice tools/probes.py
	$(PYTHON) tools/probes.py --instance '$(BIAS_INSTANCE)' --save $@ \
	  --list $(@D)/bias_cell_npn.txt $<

# High-swing variant: every block a schematic, with output_stage_hv for the output stage
HV_INSTANCE := xdut vcc vcco 0 inp inn outp outn xcp xcn iswing iref leira_drive_hv
HV_NETLISTS := $(filter-out build/netlist/output_stage.spice,$(NETLISTS))
HV_PROBES := build/probes/leira_drive_hv_npn.inc build/probes/leira_drive_hv_rppd.inc
HV_NODESET := build/nodeset/leira_drive_hv.inc

# The variant's benches are the driver's decks with the variant's top level, fixture,
# operating-point seed and probe lists swapped in. A deck that saves the VCC supply saves
# VCCO too, so that its power counts both. The fixture itself saves nothing, because one
# .save line there would drop every other vector from the decks that save all by default.
HV_BENCHES := prbs crossing ac swing_temp swing_iswing ratings s22 vce_dc iswing_zero chain_start iref_zero
HV_DECKS := $(HV_BENCHES:%=build/benches/hv/%.sp)

# A deck that starts from all nodes at zero (uic) ramps VCCO in its first nanosecond. A
# step there charges every capacitor on VCCO in one time point, and ngspice stops on a
# too-small timestep in the output cascodes at 2 ps.
UIC_BENCHES := chain_start iref_zero

hv: $(HV_PROBES) $(HV_NODESET) $(HV_DECKS)

build/probes/leira_drive_hv_npn.inc: spice/leira_drive_hv.spice $(HV_NETLISTS) tools/probes.py
	$(PYTHON) tools/probes.py --instance '$(HV_INSTANCE)' --save $@ \
	  --list $(@D)/leira_drive_hv_npn.txt spice/leira_drive_hv.spice $(HV_NETLISTS)

build/probes/leira_drive_hv_rppd.inc: spice/leira_drive_hv.spice $(HV_NETLISTS) tools/probes.py
	$(PYTHON) tools/probes.py --kind rppd --instance '$(HV_INSTANCE)' --save $@ \
	  --list $(@D)/leira_drive_hv_rppd.txt spice/leira_drive_hv.spice $(HV_NETLISTS)

$(HV_NODESET): spice/leira_drive_hv.spice $(HV_NETLISTS) benches/fixture_hv.inc benches/pins.inc \
  tools/nodeset.py signoff/leira_drive_hv.toml
	$(PYTHON) tools/nodeset.py --top spice/leira_drive_hv.spice --fixture benches/fixture_hv.inc \
	  --config signoff/leira_drive_hv.toml --out $@ $(HV_NETLISTS)

build/benches/hv/%.sp: benches/%.sp Makefile
	@mkdir -p $(@D)
	sed -e 's|^LEIRA-DRIVE |LEIRA-DRIVE-HV |' -e 's|spice/leira_drive\.spice|spice/leira_drive_hv.spice|' \
	  -e 's|benches/fixture\.inc|benches/fixture_hv.inc|' -e 's|nodeset/leira_drive\.inc|nodeset/leira_drive_hv.inc|' \
	  -e 's|probes/leira_drive_|probes/leira_drive_hv_|' -e 's|^\(\.save .*v(vcc) i(vcc)\)|\1 v(vcco) i(vcco)|' \
	  $(if $(filter $(UIC_BENCHES),$*),-e 's|^option method=gear|alterparam vcco_delay=0\nreset\n&|') \
	  $< > $@

benches/prbs7_source.inc: benches/prbs7.py measure/prbs.py
	$(PYTHON) benches/prbs7.py

# the prbs bench at the typical corner
sim: all
	signoff sim signoff/leira_drive.toml prbs --corner tt

# the ladder runs the schematics, so its probes come from them
build/probes/schematic_npn.txt: spice/leira_drive.spice $(NETLISTS) tools/probes.py
	$(PYTHON) tools/probes.py --instance '$(CHAIN_INSTANCE)' --save $(@D)/schematic_npn.inc \
	  --list $@ spice/leira_drive.spice $(NETLISTS)

# level ladder and pole budget, results in doc/ladder.md
ladder: all build/probes/schematic_npn.txt
	$(PYTHON) tools/ladder.py --probes build/probes/schematic_npn.txt --out doc/ladder.md

# every bench of the driver at the crossed corners, and the variant's shortest benches with
# transistors against passives (not part of CI)
HV_CROSSED_BENCHES := s22 iswing_zero chain_start iref_zero vcc_first ratings ac

crossed: all
	$(PYTHON) tools/crossed.py --out doc/crossed_corners.md
	$(PYTHON) tools/crossed.py --config tools/crossed_corners_hv.toml --benches $(HV_CROSSED_BENCHES) \
	  --out doc/crossed_corners_hv.md

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so that the last slow runs of one overlap the
# other's. Each log is printed whole once all have ended.
signoff: all
	@configs="$(filter-out %.limits.toml,$(CONFIGS))"; \
	for config in $$configs; do \
	  log=build/$$(basename $$config .toml).signoff.log; rm -f $$log.code; \
	  ( signoff run $$config > $$log 2>&1; echo $$? > $$log.code ) & \
	done; wait; \
	status=0; for config in $$configs; do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  echo "== signoff run $$config"; cat $$log; \
	  last=$$(tail -n 1 $$log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	  [ "$$(cat $$log.code 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending: rows not yet met and parts not yet built"
	@cat signoff/pending

test: all layout-rules pytest signoff pending

clean:
	rm -rf build

# eye plot from the prbs bench at tt (matplotlib)
plots: all
	signoff sim signoff/leira_drive.toml prbs --corner tt --samples 0
	$(PYTHON) tools/plot_eye.py build/signoff/leira_drive.sim.prbs/spec/prbs/tt/prbs.raw \
	  --out doc/eye_tt.png --title "LEIRA-DRIVE at tt, extracted output stage, prbs bench (make plots)"

# one record: the drawn cells against the generated schematics that they replaced
schematic-match:
	$(PYTHON) tools/schematic_match.py --revision d1d9dc8 --out doc/schematic_match.md

# long records on the model, with parameters that its bench fits at tt (not part of CI)
MODEL_RECORD_JOBS ?= 3
MODEL_FIT := build/model_records/fit/spec/model/tt

model-records: all
	@mkdir -p build/model_records
	signoff sim signoff/leira_drive.toml model --corner tt --samples 0 -j 1 \
	  --out build/model_records/fit > build/model_records/fit.log 2>&1 || { cat build/model_records/fit.log; exit 1; }
	@grep -q "swing_error_pct" build/model_records/fit.log || { cat build/model_records/fit.log; exit 1; }
	$(PYTHON) tools/model_records.py --fit $(MODEL_FIT) --jobs $(MODEL_RECORD_JOBS) \
	  --work build/model_records/runs --doc doc

# datasheet curves from transistor runs kept in build/datasheet, then the tables from the
# last signoff run (make signoff)
DATASHEET_JOBS ?= 2
DATASHEET_VALUES := build/signoff/leira_drive/spec/values.csv
DATASHEET_CORNERS_prbs := tt,slow_hot
DATASHEET_CORNERS_ac := tt,slow_hot,fast_cold
DATASHEET_CORNERS_swing_temp := tt,slow_cold,slow_hot,fast_cold,fast_hot
DATASHEET_CORNERS_s22 := tt,slow_hot,fast_cold
DATASHEET_CORNERS_swing_iswing := slow_cold,tt,fast_cold
DATASHEET_INPUTS := $(NETLISTS) $(CHAIN_NETLISTS) $(PROBES) $(NODESET) benches/prbs7_source.inc \
  spice/leira_drive.spice benches/fixture.inc signoff/leira_drive.toml
DATASHEET_PLOTS := doc/datasheet_eye_tt.png doc/datasheet_eye_slow_hot.png doc/datasheet_ac.png \
  doc/datasheet_s22.png doc/datasheet_swing_temp.png doc/datasheet_swing_iswing.png

# the variant's curves: its eye at tt and at its slowest corner, and its swing against ISWING
HV_DATASHEET_VALUES := build/signoff/leira_drive_hv/spec/values.csv
HV_DATASHEET_CORNERS_prbs := tt,slow_hot
HV_DATASHEET_CORNERS_swing_iswing := slow_cold,tt,fast_cold
HV_DATASHEET_INPUTS := $(HV_NETLISTS) $(HV_PROBES) $(HV_NODESET) benches/prbs7_source.inc \
  spice/leira_drive_hv.spice benches/fixture_hv.inc signoff/leira_drive_hv.toml
HV_DATASHEET_PLOTS := doc/datasheet_hv_eye_tt.png doc/datasheet_hv_eye_slow_hot.png \
  doc/datasheet_hv_swing_iswing.png

datasheet: $(DATASHEET_PLOTS) $(HV_DATASHEET_PLOTS) layout-plot model-records
	@test -s $(DATASHEET_VALUES) || { echo "datasheet: no $(DATASHEET_VALUES), run make signoff first"; exit 1; }
	@test -s $(HV_DATASHEET_VALUES) || { echo "datasheet: no $(HV_DATASHEET_VALUES), run make signoff first"; exit 1; }
	$(PYTHON) tools/datasheet.py --values $(DATASHEET_VALUES)
	$(PYTHON) tools/datasheet.py --values $(HV_DATASHEET_VALUES) --config signoff/leira_drive_hv.toml --product hv

# A missed row still leaves its runs to plot, so signoff sim's status only warns here.
# The plots fail on a run that gave no figures.
build/datasheet/%/done: benches/%.sp $(DATASHEET_INPUTS)
	@mkdir -p build/datasheet
	@rm -f $@
	@echo "signoff sim $* at $(DATASHEET_CORNERS_$*), output in build/datasheet/$*.log"
	@signoff sim signoff/leira_drive.toml $* --corner $(DATASHEET_CORNERS_$*) --samples 0 \
	  -j $(DATASHEET_JOBS) --out $(@D) > build/datasheet/$*.log 2>&1 \
	  || echo "datasheet: signoff sim $* ended with a failed run or a missed row, see build/datasheet/$*.log"
	@grep -v '^Not a sign-off' build/datasheet/$*.log || true
	@touch $@

# one signoff sim at a time, so the runs keep to DATASHEET_JOBS cores under make -j
build/datasheet/ac/done: | build/datasheet/prbs/done
build/datasheet/s22/done: | build/datasheet/ac/done
build/datasheet/swing_temp/done: | build/datasheet/s22/done
build/datasheet/swing_iswing/done: | build/datasheet/swing_temp/done

build/datasheet_hv/%/done: build/benches/hv/%.sp $(HV_DATASHEET_INPUTS) | build/datasheet/swing_iswing/done
	@mkdir -p build/datasheet_hv
	@rm -f $@
	@echo "signoff sim $* of the variant at $(HV_DATASHEET_CORNERS_$*), output in build/datasheet_hv/$*.log"
	@signoff sim signoff/leira_drive_hv.toml $* --corner $(HV_DATASHEET_CORNERS_$*) --samples 0 \
	  -j $(DATASHEET_JOBS) --out $(@D) > build/datasheet_hv/$*.log 2>&1 \
	  || echo "datasheet: signoff sim $* of the variant ended with a failed run or a missed row, see build/datasheet_hv/$*.log"
	@grep -v '^Not a sign-off' build/datasheet_hv/$*.log || true
	@touch $@

build/datasheet_hv/swing_iswing/done: | build/datasheet_hv/prbs/done

doc/datasheet_hv_eye_%.png: build/datasheet_hv/prbs/done tools/plot_datasheet.py tools/datasheet.py tools/plot_eye.py
	$(PYTHON) tools/plot_datasheet.py --config signoff/leira_drive_hv.toml eye build/datasheet_hv/prbs \
	  --corner $* --out $@

doc/datasheet_hv_swing_iswing.png: build/datasheet_hv/swing_iswing/done tools/plot_datasheet.py tools/datasheet.py
	$(PYTHON) tools/plot_datasheet.py --config signoff/leira_drive_hv.toml swing-iswing build/datasheet_hv/swing_iswing \
	  --corners $(HV_DATASHEET_CORNERS_swing_iswing) --out $@

doc/datasheet_swing_iswing.png: build/datasheet/swing_iswing/done tools/plot_datasheet.py tools/datasheet.py
	$(PYTHON) tools/plot_datasheet.py swing-iswing build/datasheet/swing_iswing \
	  --corners $(DATASHEET_CORNERS_swing_iswing) --out $@

doc/datasheet_eye_%.png: build/datasheet/prbs/done tools/plot_datasheet.py tools/datasheet.py tools/plot_eye.py
	$(PYTHON) tools/plot_datasheet.py eye build/datasheet/prbs --corner $* --out $@

doc/datasheet_ac.png: build/datasheet/ac/done tools/plot_datasheet.py tools/datasheet.py
	$(PYTHON) tools/plot_datasheet.py ac build/datasheet/ac --corners $(DATASHEET_CORNERS_ac) --out $@

doc/datasheet_s22.png: build/datasheet/s22/done tools/plot_datasheet.py tools/datasheet.py
	$(PYTHON) tools/plot_datasheet.py s22 build/datasheet/s22 --corners $(DATASHEET_CORNERS_s22) --out $@

doc/datasheet_swing_temp.png: build/datasheet/swing_temp/done tools/plot_datasheet.py tools/datasheet.py
	$(PYTHON) tools/plot_datasheet.py swing-temp build/datasheet/swing_temp \
	  --corners $(DATASHEET_CORNERS_swing_temp) --out $@
