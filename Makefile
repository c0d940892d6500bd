PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)

.PHONY: all test generated budget signoff crossings

all: rtl decoder-synth model layout

test:
	$(PYTHON) -m pytest -q

# Generated source, committed beside its generator
generated:
	$(PYTHON) -m tarseq.core_netlist > spice/tarseq_core.spice

budget:
	$(PYTHON) -m tarseq.budget

signoff: all
	signoff run signoff/tarseq.toml

# Corner crossings, outside CI
crossings: all
	benches/crossings.sh

# Decoder

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_MODELS := $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v
STDCELL_TYPICAL := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Every kit cell model draws an Icarus "ifnone" warning, so those are hidden.
IFNONE := sorry: ifnone with an edge-sensitive path
ICARUS = iverilog -g2012 -I rtl -s tarseq_decoder_cosim -o $@ $(filter-out %.svh,$^) $(STDCELL_MODELS) 2>$@.log; \
	status=$$?; grep -v "$(IFNONE)" $@.log >&2; exit $$status

# Set flops become reset flops with inverters, since the kit has no set flop.
SYNTH_SCRIPT = read_liberty -lib $(STDCELL_TYPICAL); \
	read_slang -I rtl rtl/tarseq_decoder.sv --top tarseq_decoder; \
	synth -top tarseq_decoder -flatten; \
	dfflegalize -cell \$$_DFF_PN0_ 01; \
	dfflibmap -liberty $(STDCELL_TYPICAL); \
	abc -liberty $(STDCELL_TYPICAL); \
	opt_clean -purge; \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	tee -o build/rtl/tarseq_decoder_synth.stat stat -liberty $(STDCELL_TYPICAL); \
	write_verilog -noattr -noexpr build/rtl/tarseq_decoder_synth.v

.PHONY: rtl decoder-bench decoder-synth

rtl: build/rtl/tarseq_decoder.vvp

build/rtl/tarseq_decoder.vvp: rtl/tarseq_decoder.sv rtl/tarseq_decoder_cosim.sv rtl/tarseq_frame.svh
	mkdir -p build/rtl
	$(ICARUS)

decoder-bench:
	benches/decoder_bench.sh

# The function bench runs the netlist in d_cosim and takes its power from the activity
decoder-synth: build/rtl/tarseq_decoder_synth.vvp

build/rtl/tarseq_decoder_synth.v: rtl/tarseq_decoder.sv rtl/tarseq_frame.svh
	mkdir -p build/rtl
	yosys -q -l build/rtl/tarseq_decoder_synth.log -p "$(SYNTH_SCRIPT)"

build/rtl/tarseq_decoder_synth.vvp: rtl/tarseq_decoder_cosim.sv build/rtl/tarseq_decoder_synth.v
	$(ICARUS)

# Real-number model

MODEL_SOURCES := model/tarseq_model.sv rtl/tarseq_decoder.sv
MODEL_BENCHES := build/model/model_levels.vvp build/model/model_spectrum.vvp build/model/decoder_states.vvp

.PHONY: model model-check model-run

model: $(MODEL_BENCHES)

# The model's parameters at the typical corner, held to the full-scale and output-resistance limits
model-check:
	$(PYTHON) -m tarseq.model_check build/model/check

.PHONY: model-agreement-check

# The agreement bench at the typical corner and one mismatch sample, at the MSB codes and
# full scale, held to the project's row
model-agreement-check: build/model/model_levels.vvp
	$(PYTHON) -m tarseq.model_check --agreement build/model/agreement

# Dynamics

.PHONY: dynamics-check

# A short tone on the steering core with one driver's gate waveforms, held to the residual row
dynamics-check: build/model/model_spectrum.vvp
	$(PYTHON) -m tarseq.dynamics --check build/dynamics/check

# The model on its own: the tone record of one spectrum run, from its parameters, table and codes
MODEL_RUN ?= build/signoff/tarseq/spec/spectrum/tt_sample_1

model-run: build/model/model_spectrum.vvp
	mkdir -p build/model/run
	cd build/model/run && vvp -n ../model_spectrum.vvp \
		+model_parameters=$(abspath $(MODEL_RUN))/model_parameters.txt \
		+serial_bits=$(abspath $(MODEL_RUN))/serial_bits.txt +tone=$(abspath $(MODEL_RUN))/tone.txt
	$(PYTHON) -m tarseq.spectrum --samples build/model/run/samples.txt

build/model/%.vvp: benches/%_tb.sv $(MODEL_SOURCES) benches/model_table_load.svh rtl/tarseq_frame.svh
	mkdir -p build/model
	iverilog -g2012 -I benches -I rtl -s $*_tb -o $@ $< $(MODEL_SOURCES) $(STDCELL_MODELS) 2>$@.log; \
	status=$$?; grep -v "$(IFNONE)" $@.log >&2; exit $$status

# Drawn blocks

DRAWN := tarseq_msb_sources tarseq_msb_switches tarseq_lsb_array tarseq_bias tarseq_load
LAYOUT_GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: layout layout-plots

layout: $(LAYOUT_GDS)

# The drawing needs the klayout module, which $(PYTHON_EXE) has. Scripts of other
# blocks import the array's for its site.
build/gds/%.gds: layout/%.py layout/tarseq_msb_sources.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py $@

# Committed plots, outside CI
layout-plots: layout
	$(PYTHON) layout/plot_array.py build/gds/tarseq_msb_sources.gds doc/tarseq_msb_sources.png
	for cell in $(filter-out tarseq_msb_sources,$(DRAWN)); do \
		$(PYTHON) layout/plot_block.py build/gds/$$cell.gds doc/$$cell.png || exit 1; done

# Decoder flow

.PHONY: decoder-flow

# The stock OpenROAD flow, outside `make all` because it takes minutes
decoder-flow:
	flow/tarseq_decoder/run_flow.sh build/flow/tarseq_decoder

# Datasheet

SIGNOFF_RUN ?= build/signoff/tarseq

.PHONY: datasheet

# Plots and characteristics table from a finished sign-off run
datasheet:
	$(PYTHON) -m tarseq.datasheet $(SIGNOFF_RUN)
