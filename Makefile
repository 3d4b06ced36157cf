# Jinvo -- make targets. The benches run through signoff's simulator (signoff sim), which supplies the
# kit's models for the corner, the cells (schematic now, extracted once drawn) and the parameters.
#   make tb [CORNER=typ] [TEMP=..] [CODE=16] [VSG=0.8]   the whole macro: frequency, swing, phase spacing
#   make ac [CORNER=typ]                                   the small-signal check of the delay cells
#   make band [CORNER=typ]                                 band sweep, start-up search and tuning range
#   make bandshift                                         the band on the first cut's schematic and extracted
#   make margins [CORNER=typ] [VSG=0.8]                    diagnostic: the ring tails' Vds - Vdsat (schematic)
#   make layout                                            draws the core (layout/ring.py), then LVS and extraction
#   make gds                                               draws the core only: build/layout/ring.gds
#   make png                                               docs/ring_layout.png, the README's picture of the core
#   make test                                              the project's own tests (tests/)
#   make signoff                                           signoff run on every configuration in signoff/
CONFIG  := signoff/jinvo.toml
CORNER  ?= typ
CODE    ?= 16
VSG     ?= 0.8
TEMP    ?=
AT      := code=$(CODE) --at vsg=$(VSG)$(if $(TEMP), --at temp=$(TEMP))

.PHONY: tb ac band bandshift margins gds layout png test signoff clean

tb:
	mkdir -p build
	signoff sim $(CONFIG) tb_vco --corner $(CORNER) --samples 0 --at $(AT) | tee build/tb.log
	@python3 benches/tb_summary.py build/tb.log

ac:
	signoff sim $(CONFIG) ac_cell --corner $(CORNER)

band:
	signoff sim $(CONFIG) band --corner $(CORNER)

bandshift:
	tools/bandshift.sh

margins:
	signoff sim benches/diag.toml tail_margin --corner $(CORNER) --schematic --at vsg=$(VSG)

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

test:
	tests/run_all.sh

signoff:
	for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) signoff run $$c -j $$(nproc) || exit 1 ;; esac; done

clean:
	rm -rf build
