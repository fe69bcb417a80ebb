# lithe-gain: make runs the law at typical, make test is what CI runs

SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT ?= klayout
CONFIG := signoff/lithe_gain.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
DRAWN := pexp_core vi_tail
GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all law bench test pytest signoff layout review spread contributors crossed plots model-spread drift characterise startup-schematic trim-codes trim-held clean

all: law

# gain against VCTL at one corner, fitted; the drawn blocks' GDS first, as on a fresh clone
law: $(GDS)
	$(SIGNOFF) sim $(CONFIG) law --corner $(CORNER) --samples 0
	@cat build/signoff/lithe_gain.sim.law/spec/law/$(CORNER)/law.txt

# any bench at one corner: make bench BENCH=bandwidth CORNER=ss_hot
bench: $(GDS)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# drawn blocks, from the kit's PCells
layout: $(GDS)

build/gds/%.gds: layout/%.py layout/pcells.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout KLAYOUT_HOME=$$(mktemp -d) TMPDIR=$$(mktemp -d) \
		$(KLAYOUT) -zz -rd output=$@ -r $<

# the block runs named by the design review, each a row of its own configuration
review:
	$(SIGNOFF) run signoff/lithe_gain_review.toml

# law, trim and held-code figures on a wide mismatch draw, recorded in doc/mismatch.md
spread:
	$(PYTHON) model/spread.py --samples 100 --seed 7 doc/mismatch.md

# each block's shortest testbench at the crossings of the specification's ranges, outside CI
crossed:
	$(SIGNOFF) run signoff/extra/crossed.toml

# which blocks the law's mismatch spread comes from, at one corner (schematic)
contributors:
	$(PYTHON) model/contributors.py --corner $(CORNER) $(GROUPS)

# datasheet curves at the five corners, nominal, into doc/
plots:
	$(PYTHON) model/plots.py

# the model's untrimmed law spread from block mismatch runs, recorded in doc/model_spread.md
model-spread:
	$(PYTHON) model/modelspread.py doc/model_spread.md

# the gain's drift over temperature at five control points, recorded in doc/drift.md
drift:
	$(PYTHON) model/drift.py doc/drift.md

# gain at mid control at every trim code, at the five corners, recorded in doc/trim_codes.md
trim-codes: $(GDS)
	$(PYTHON) model/trimcodes.py doc/trim_codes.md

# held-code gain on 20 mismatch samples at the cold and hot corners, outside CI
trim-held: $(GDS)
	$(SIGNOFF) run signoff/extra/trim_held.toml

# start-up row and its planted fault on the schematic of every block, outside CI
startup-schematic:
	$(SIGNOFF) run signoff/extra/schematic_startup.toml

# integrator figures outside CI, recorded in doc/characterisation.md
# OUT and JOBS pass another run folder and a core count to signoff.
characterise: $(GDS)
	@out=$(or $(OUT),build/signoff/lithe_gain_characterisation); log=$$(mktemp); status=0; \
	$(SIGNOFF) run signoff/extra/characterisation.toml --out $$out $(if $(JOBS),-j $(JOBS)) > $$log 2>&1 || status=$$?; \
	cat $$log; \
	{ echo "# lithe-gain characterisation"; echo; \
	  echo "Written by \`make characterise\`, which runs \`signoff run signoff/extra/characterisation.toml\` and copies the run's results table (spec/table.md). pexp_core and vi_tail are simulated from their extracted layouts (capacitance only), the other blocks from their schematics. The run ended with:"; echo; \
	  echo "    $$(tail -n 1 $$log)"; echo; \
	  echo "Rows with no limit are recorded, not judged. For them the column Worst holds the run's first value (tt, or its first sample), and Least and Greatest span every corner and sample."; echo; \
	  cat $$out/spec/table.md; } > doc/characterisation.md || status=1; \
	rm -f $$log; exit $$status

clean:
	rm -rf build
