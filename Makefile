# napdb build and simulation

CONFIG   := signoff/napdb.toml
CORNER   ?= tt
VDD      ?= 1.8
TEMP     ?= 27
CODE     ?= 15
IBIAS    ?= 20
PYTHON   ?= python3
LOOPS    := loop loop_sine loop_wake
BENCHES  := cell gain ac twotone noise wake rewake function startup $(LOOPS)

# The kit's passives follow the process unless RES and CAP are given.
RES_tt := typical
RES_sf := typical
RES_fs := typical
RES_ss := high
RES_ff := low
RES ?= $(RES_$(CORNER))
CAP ?= $(RES)

SIM_CONFIG := build/sim/$(CORNER)_$(RES)_$(CAP).toml
# IBIAS is the reference current in uA, 20 as in sign-off or lower for a low-power run.
SIM = signoff sim $(SIM_CONFIG) $(1) --corner at_$(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --at ibias=$(IBIAS)u --samples 0

.PHONY: all sim test pytest signoff $(BENCHES) layout png drc lvs pex model swing lowpower datasheet clean rtl

all: test

# corner for one run
$(SIM_CONFIG): $(CONFIG) FORCE
	@mkdir -p $(dir $@)
	@printf 'include = "%s"\n\n[[corner]]\nname = "at_%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\n' \
	  $(CONFIG) $(CORNER) $(CORNER) $(VDD) $(TEMP) > $@
	@if [ "$(RES)" != typical ]; then printf 'res = "%s"\ncap = "%s"\n' $(RES) $(CAP) >> $@; fi

FORCE:

# every bench side by side, one simulation a core
SIM_JOBS ?= $(shell nproc)

sim: $(SIM_CONFIG) layout rtl
	$(call SIM,$(BENCHES)) -j $(SIM_JOBS)

cell gain ac noise wake rewake function startup: $(SIM_CONFIG) layout
	$(call SIM,$@)

twotone: $(SIM_CONFIG) layout
	$(call SIM,twotone) --at code=$(CODE)

# closed gain loop, with the logic built for d_cosim
$(LOOPS): $(SIM_CONFIG) layout rtl
	$(call SIM,$@)

pytest:
	$(PYTHON) -m pytest -v tests

signoff: layout rtl
	@set -e; for config in $(LAYOUT_CONFIGS) $(CONFIG); do signoff run $$config; done

test: pytest signoff

# drawn blocks and the macro
MAGIC_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= $(PYTHON)
BLOCKS     := napdb_array napdb_mirror napdb_pd
TOP_GDS    := build/layout/napdb.gds

# The macro's configuration is napdb_top, because napdb.toml holds the models.
LAYOUT_CONFIGS := $(foreach block,$(BLOCKS),signoff/$(block).toml) signoff/napdb_top.toml
BLOCK          ?= napdb
BLOCK_CONFIG   := $(if $(filter napdb,$(BLOCK)),signoff/napdb_top.toml,signoff/$(BLOCK).toml)

layout: $(TOP_GDS)

# Magic exits 0 when a script fails, so the GDS is removed first and must
# be there afterwards.
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null
	@test -s $@ || { echo "$<: $@ was not written" >&2; exit 1; }

$(TOP_GDS): $(foreach block,$(BLOCKS),build/layout/$(block).gds)

# pictures for the documents, from the GDS with the klayout module
png: layout
	$(PYTHON_EXE) layout/picture.py napdb_array --width 1600
	$(PYTHON_EXE) layout/picture.py napdb --labels

drc: layout
	signoff run $(BLOCK_CONFIG) --only drc -j 2 --out build/runs/drc

lvs: layout
	signoff run $(BLOCK_CONFIG) --only lvs -j 2 --out build/runs/lvs

pex: layout
	signoff extract $(BLOCK_CONFIG) $(BLOCK)

# long model studies at every corner, into build/model and doc/model
model: layout
	$(PYTHON) -m napdb.studies $(if $(REUSE),--reuse) $(if $(JOBS),--jobs $(JOBS))

# output swing and IM3 against tone frequency on transistors, into build/swing
swing: layout
	$(PYTHON) -m napdb.swing $(if $(REUSE),--reuse) $(if $(JOBS),--jobs $(JOBS))

# lowest reference current at which every binding row but the bandwidth holds, into build/lowpower
lowpower: layout
	$(PYTHON) -m napdb.lowpower $(if $(STEPS),--steps $(STEPS)) $(if $(REUSE),--reuse) $(if $(JOBS),--jobs $(JOBS))

# datasheet from a sign-off run, the model's results and the swing results
RUN           ?= build/signoff/napdb
MODEL_RESULTS ?= build/model/results.json
SWING_RESULTS ?= build/swing/results.json
DATASHEET_OUT ?= doc

datasheet:
	$(PYTHON) -m napdb.datasheet --run $(RUN) --model $(MODEL_RESULTS) --swing $(SWING_RESULTS) --out $(DATASHEET_OUT) $(DATASHEET_FLAGS)

clean:
	rm -rf build

# supply drop of the drawn array, extracted with and without wire resistance
.PHONY: ir

ir: layout
	$(PYTHON) -m napdb.ir

# AGC logic for the loop benches, through d_cosim
IVERILOG  ?= iverilog
RTL       := rtl/napdb_agc.sv
COSIM_VVP := build/rtl/napdb_agc_cosim.vvp

rtl: $(COSIM_VVP)

$(COSIM_VVP): benches/napdb_agc_cosim.sv $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s napdb_agc_cosim -o $@ $^
