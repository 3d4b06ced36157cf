# Jinvo -- make targets. The benches run through signoff's simulator (signoff sim), which supplies the
# kit's models for the corner, the cells (schematic now, extracted once drawn) and the parameters.
#   make tb [CORNER=typ] [TEMP=..] [CODE=16] [VSG=0.8]   the whole macro: frequency, swing, phase spacing
#   make ac [CORNER=typ]                                   the small-signal check of the delay cells
#   make band [CORNER=typ]                                 band sweep, start-up search and tuning range
#   make bandshift                                         the band on the first cut's schematic and extracted
#   make margins [CORNER=typ] [VSG=0.8]                    diagnostic: the ring tails' Vds - Vdsat (schematic)
#   make model [CORNER=typ]                                the model bench; its fit to tests/cases/model_CORNER.txt
#   make cal [CORNER=typ]                                  the start-up search in Icarus around that corner's model
#   make layout                                            draws the core (layout/ring.py), then LVS and extraction
#   make gds                                               draws the core only: build/layout/ring.gds
#   make png                                               docs/ring_layout.png, the README's picture of the core
#   make d2s [CORNER=typ] [SAMPLES=0] [FIN= VPP= VCM=] [J=2] [CELL=]  record: one buffer alone (benches/d2s_block.sp)
#   make phases [CORNER=typ] [CODE=0] [SAMPLES=0] [J=2] [L1= L2=] [FIN= VPP= VCM=]  record: the eight-path bench
#   make phases_swing                                      record: the full-swing checks on the eight-path bench (six synthetic, six recorded)
#   make phases_shares [CORNER=typ] [CODE=0] [SAMPLES=24]  record: each stage's share of the spacing spread
#   make phases_corners                                    record: the macro's ten samples at code 0 at every corner, typ's calibrated code (10)
#   make tune_mc                                           record: the macro's ten samples at vsg 0.6 and 1.0 V at every corner's calibrated code
#   make phases_compare [SAMPLES=24] [RINGS="20,20 10,10 10,20 5,10"]  record: the ring settings over three corners and codes
#   make kvco [CORNER=typ]                                 record: f over 32 codes x vsg 0.6..1.0 V, docs/kvco/CORNER.md
#   make plots                                             docs/plots/*.png from docs/kvco/*.md and a tb_vco run at typ
#   make flow                                              band_search through the stock OpenROAD flow, into build/flow/
#   make test                                              the project's own tests (tests/)
#   make signoff                                           signoff run on every configuration in signoff/
CONFIG  := signoff/jinvo.toml
CORNER  ?= typ
CODE    ?= 16
VSG     ?= 0.8
TEMP    ?=
# tb_vco's full record and 2 ps step, named: signoff sim otherwise also runs every value that a row of the
# bench gives a parameter (the rows tune_function_mc and tune_phases_mc: reclen 0.5, tmax 5p).
TB_FULL := --at reclen=1 --at tmax=2p
AT      := code=$(CODE) --at vsg=$(VSG)$(if $(TEMP), --at temp=$(TEMP)) $(TB_FULL)

.DEFAULT_GOAL := tb
.PHONY: tb ac band bandshift margins model cal gds layout png d2s phases phases_swing phases_compare phases_corners phases_shares tune_mc kvco plots flow test signoff clean

# The benches simulate the extracted core: on a fresh clone it is drawn and extracted first (make
# layout), and only then, since make layout rewrites what running benches read.
build/extracted/ring_merged.spice:
	$(MAKE) layout

tb: | build/extracted/ring_merged.spice
	mkdir -p build
	signoff sim $(CONFIG) tb_vco --corner $(CORNER) --samples 0 --at $(AT) | tee build/tb.log
	@python3 benches/tb_summary.py build/tb.log

ac: | build/extracted/ring_merged.spice
	signoff sim $(CONFIG) ac_cell --corner $(CORNER)

band: | build/extracted/ring_merged.spice
	signoff sim $(CONFIG) band --corner $(CORNER)

bandshift:
	tools/bandshift.sh

margins:
	signoff sim benches/diag.toml tail_margin --corner $(CORNER) --schematic --at vsg=$(VSG)

# The model bench at one corner (benches/model.py: 27 kicked runs, the fit, the check at codes 4 and 28,
# the search around the model); then its coefficients, with the run named, to tests/cases/.
model: | build/extracted/ring_merged.spice
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	python3 tools/save_model.py $(CORNER)

# The whole start-up search in Icarus around the model of one corner (tests/cases/model_CORNER.txt), from
# en rising to done, at vsg 0.8 V and the fit's supply and temperature.
cal:
	mkdir -p build/cal
	iverilog -g2012 -o build/cal/cal_tb.vvp model/vco_model.sv rtl/band_search.sv benches/cal_tb.sv
	vvp -n build/cal/cal_tb.vvp +coeffs=tests/cases/model_$(CORNER).txt

# The core's layout: KLayout runs layout/ring.py on the kit's PCells (library SG13_dev).
gds:
	mkdir -p build/layout
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ring.py -rd out=build/layout/ring.gds

# LVS (Magic and netgen through signoff) and the extracted netlist build/extracted/ring.spice; then the
# same netlist with parallel fingers and bank units merged (tools/merge_parallel.py), which the benches
# of signoff/jinvo.toml simulate.
layout: gds
	signoff extract layout/extract.toml ring
	python3 tools/merge_parallel.py build/extracted/ring.spice build/extracted/ring_merged.spice

# The README's picture of the drawn core (committed, with this generator).
png: gds
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tools/layout_png.py -rd gds=build/layout/ring.gds -rd png=docs/ring_layout.png

# Records, not sign-off (benches/records.toml). kvco: the tuning plane at one corner on the extracted core
# (make layout first, only if it was never run: it rewrites what other runs read); each corner keeps its
# own run folder. plots: the datasheet's figures from the kvco tables and one tb_vco run at typ (code 16,
# vsg 0.8 V), which is run here if its folder has no record.
# d2s: one buffer on its block bench, driven as the ring drives it at the corner's code 0 (frequency, swing
# and common mode from the whole macro's tb_vco run named in benches/d2s_inputs.txt); FIN, VPP or VCM set
# one of them in its place (the full-swing checks). SAMPLES=N runs N mismatch samples of the fixed seed
# and tools/d2s_stats.py gives each figure's spread; each setting keeps its own run folder.
D2S_IN  = benches/d2s_inputs.txt
SAMPLES ?= 0
J       ?= 2
FIN     ?= $(shell awk '$$1 == "$(CORNER)" {print $$2}' $(D2S_IN))
VPP     ?= $(shell awk '$$1 == "$(CORNER)" {print $$3}' $(D2S_IN))
VCM     ?= $(shell awk '$$1 == "$(CORNER)" {print $$4}' $(D2S_IN))
D2S_RUN ?= build/d2s/$(CORNER)_f$(FIN)_v$(VPP)_n$(SAMPLES)

# CELL=FILE runs a candidate of the comparison (tests/cases/d2s/) in place of cells/d2s.spice, in a copy of
# the benches and cells under build/d2s_tree/NAME, so the product's files are never touched.
# The candidates keep the fifth cut's eight ports; the bench wires the sixth cut's twelve, so they run on
# the bench of commit c879795.
CELL    ?=
D2S_TREE = build/d2s_tree/$(basename $(notdir $(CELL)))

d2s:
	@test -n "$(FIN)" -a -n "$(VPP)" -a -n "$(VCM)" || { echo "make d2s: no input for corner $(CORNER) in $(D2S_IN); give FIN, VPP and VCM"; exit 1; }
ifeq ($(CELL),)
	signoff sim benches/records.toml d2s --corner $(CORNER) --samples $(SAMPLES) -j $(J) --at fin=$(FIN) --at vpp=$(VPP) --at vcm=$(VCM) --out $(D2S_RUN)
	python3 tools/d2s_stats.py $(D2S_RUN)
else
	rm -rf $(D2S_TREE) && mkdir -p $(D2S_TREE)
	cp -r benches cells signoff $(D2S_TREE)/ && cp $(CELL) $(D2S_TREE)/cells/d2s.spice
	cd $(D2S_TREE) && signoff sim benches/records.toml d2s --corner $(CORNER) --samples $(SAMPLES) -j $(J) --at fin=$(FIN) --at vpp=$(VPP) --at vcm=$(VCM) --out $(CURDIR)/$(D2S_RUN)_$(basename $(notdir $(CELL)))
	python3 tools/d2s_stats.py $(D2S_RUN)_$(basename $(notdir $(CELL)))
endif

# phases: the eight-path bench (benches/phases.py): the phases block fed the ring's eight nodes as recorded
# in a named tb_vco run at that corner and code (tests/cases/phases_in/, tools/phases_inputs.py), or, with
# FIN (and VPP, VCM), synthetic near-sines 45 degrees apart; L1, L2 set the rings' rppd lengths in um for
# the comparison of ring settings (left out: the block's own). SAMPLES=N runs N mismatch samples of the
# fixed seed and tools/phases_stats.py gives the spacings' spread; each setting keeps its own run folder.
PH_AT   = --at code=$(PH_CODE)$(if $(L1), --at l1=$(L1))$(if $(L2), --at l2=$(L2))$(if $(FIN_PH), --at fin=$(FIN_PH) --at vpp=$(VPP) --at vcm=$(VCM))
PH_CODE = $(if $(filter command line,$(origin CODE)),$(CODE),0)
FIN_PH  = $(if $(filter command line,$(origin FIN)),$(FIN))
PH_RUN ?= build/phases/$(CORNER)_$(if $(FIN_PH),f$(FIN_PH)_v$(VPP),code$(PH_CODE))$(if $(L1),_l1_$(L1))$(if $(L2),_l2_$(L2))_n$(SAMPLES)

phases:
	signoff sim benches/records.toml phases --corner $(CORNER) --samples $(SAMPLES) -j $(J) $(PH_AT) --out $(PH_RUN)
	python3 tools/phases_stats.py $(PH_RUN)

phases_swing:
	python3 tools/phases_swing.py build/phases_swing

# phases_corners: the macro (tb_vco) over the phase row's ten fixed-seed samples at code 0 at every corner
# and at typical's calibrated code (10, the model fit with the eighth-cut buffers), vsg 0.8 V, extracted core; tools/phases_corners.py tabulates them.
# signoff sim exits non-zero when a row misses at a corner its limits do not name (current at fast, the
# phase row beyond typical): that is the record, so make goes on, and tools/phases_corners.py fails the
# target when any run gave no phase figure.
PC_RUN = build/phases_corners
phases_corners: | build/extracted/ring_merged.spice
	-signoff sim $(CONFIG) tb_vco --corner typ,slow,slow_cold,fast,fast_hot,slow_cold_bcs --samples 10 --at code=0 --at vsg=0.8 $(TB_FULL) -j $$(nproc) --out $(PC_RUN)/code0
	-signoff sim $(CONFIG) tb_vco --corner typ --samples 10 --at code=10 --at vsg=0.8 $(TB_FULL) -j $$(nproc) --out $(PC_RUN)/typ_code10
	python3 tools/phases_corners.py $(PC_RUN)/code0 $(PC_RUN)/typ_code10

# tune_mc: the whole macro (tb_vco) over ten fixed-seed samples at both ends of the tuning range (vsg 0.6 and
# 1.0 V) at every corner's calibrated code (TUNE_CODES: the band bench's cal_code in CI), as the rows
# tune_function_mc and tune_phases_mc run it at slow_cold_bcs (half the record, 5 ps largest step);
# tools/tune_mc.py tabulates them and fails the target when a sample misses. signoff sim exits non-zero
# where a row misses at a point its limits do not name: that is the record, so make goes on.
TUNE_CODES = typ:10 slow:4 slow_cold:5 fast:18 fast_hot:16 slow_cold_bcs:12
TM_RUN = build/tune_mc
tune_mc: | build/extracted/ring_merged.spice
	mkdir -p $(TM_RUN)
	for p in $(TUNE_CODES); do c=$${p%%:*}; k=$${p##*:}; \
	  signoff sim $(CONFIG) tb_vco --corner $$c --samples 10 --at code=$$k --at vsg=0.6,1.0 --at reclen=0.5 \
	    --at tmax=5p -j $$(nproc) --out $(TM_RUN)/$$c > $(TM_RUN)_$$c.log 2>&1 || true; done
	python3 tools/tune_mc.py $(addprefix $(TM_RUN)/,$(foreach p,$(TUNE_CODES),$(firstword $(subst :, ,$(p)))))

# phases_shares: each stage's share of the spacing's spread on the eight-path bench (tools/phases_shares.py:
# the kit's mismatch left on one group of buffer devices at a time, in copies under build/phases_shares).
phases_shares:
	python3 tools/phases_shares.py $(CORNER) $(PH_CODE) $(if $(filter command line,$(origin SAMPLES)),$(SAMPLES),24) all pair mirror tail inv1 inv2 rings

RINGS ?= 20,20 10,10 10,20 5,10
phases_compare:
	python3 tools/phases_compare.py $(if $(filter command line,$(origin SAMPLES)),$(SAMPLES),24) $(RINGS)

KVCO_RUN = build/signoff/records.kvco.$(CORNER)
TB_PLOT  ?= build/signoff/plots.tb_vco
TB_PLOT_DAT = $(TB_PLOT)/spec/tb_vco/typ_code_16.0_reclen_1.0_tmax_2p_vsg_0.8/tb_vco.dat

kvco: | build/extracted/ring_merged.spice
	mkdir -p docs/kvco
	signoff sim benches/records.toml kvco --corner $(CORNER) --out $(KVCO_RUN)
	python3 benches/kvco.py --table $(KVCO_RUN)/spec/kvco/$(CORNER) "make kvco CORNER=$(CORNER)" docs/kvco/$(CORNER).md

plots: | build/extracted/ring_merged.spice
	test -f $(TB_PLOT_DAT) || signoff sim $(CONFIG) tb_vco --corner typ --samples 0 --at code=16 --at vsg=0.8 $(TB_FULL) --out $(TB_PLOT)
	mkdir -p docs/plots
	python3 tools/plots.py --out docs/plots --tb $(dir $(TB_PLOT_DAT)) docs/kvco/*.md

# band_search through the stock OpenROAD flow to the routed block (flow/config.mk, flow/constraint.sdc);
# everything it writes stays under build/flow/. The flow bench (benches/flow.py) runs the same.
flow:
	$(MAKE) -f $$FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=$(CURDIR)/build/flow

test:
	tests/run_all.sh

signoff:
	for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) signoff run $$c -j $$(nproc) || exit 1 ;; esac; done

clean:
	rm -rf build
