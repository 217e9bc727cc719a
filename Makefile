CELLS := term bias ctle summer err_summer dac6 err_dec err_dac strongarm srlatch deser4 clkbuf
# wire load on every local net and the route unit of the lane top; make doubled doubles both
CWIRE ?= 0.15f
CROUTE ?= 0.2f
PYTHON ?= python3
NETDIR := build/netlist
RAWDIR := build/xschem

export HOME_XSCHEM := $(HOME)/.xschem

.PHONY: all deps netlist clean lane test unit signoff crossings doubled margins flow

all: netlist

netlist: $(CELLS:%=$(NETDIR)/%.spice) build/spice/static.spice build/spice/kickback.spice

# the lane top and paths at route unit CROUTE, the unit for decks that draw their own routes, and the
# lane without deserialisers, for the sign-off decks and characterisation of the front end
build/spice/static.spice: spice/lane.spice spice/rx_path.spice spice/route.spice $(NETDIR)/deser4.spice tekpeak/bench.py Makefile
	$(PYTHON) -m tekpeak.bench $(CROUTE) build/spice

# the same lane without its error path, for the kickback deck
build/spice/kickback.spice: build/spice/static.spice tekpeak/kickback.py
	$(PYTHON) -m tekpeak.kickback $< $@

$(RAWDIR)/%.spice: cells/%.sch cells/%.sym xschemrc $(wildcard cells/devices/*.sym cells/kit/*.sym)
	@mkdir -p $(RAWDIR) $(HOME_XSCHEM)
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(RAWDIR) $<
	@test -s $@

$(NETDIR)/%.spice: $(RAWDIR)/%.spice tekpeak/wireload.py Makefile
	@mkdir -p $(NETDIR)
	$(PYTHON) -m tekpeak.wireload $(CWIRE) $< $@

# kit standard cells from the kit's schematic netlists, with the same wire loads, appended to the one cell that calls them
PDK_ROOT ?= /opt/pdk
KITLIB := $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_L.cdl
KITUSERS := deser4

$(KITUSERS:%=$(NETDIR)/%.spice): $(NETDIR)/%.spice: $(RAWDIR)/%.spice tekpeak/wireload.py tekpeak/kitcells.py Makefile
	@mkdir -p $(NETDIR) build/kit
	$(PYTHON) -m tekpeak.kitcells $(KITLIB) $< build/kit/$*.raw.spice
	$(PYTHON) -m tekpeak.wireload $(CWIRE) build/kit/$*.raw.spice build/kit/$*.spice
	$(PYTHON) -m tekpeak.wireload $(CWIRE) $< $@.tmp
	cat $@.tmp build/kit/$*.spice > $@ && rm $@.tmp

build/bench/channel.spice: tekpeak/channel.py
	@mkdir -p build/bench
	$(PYTHON) -m tekpeak.channel $@

# committed plot, remade by hand
doc/plots/channel_loss.png: build/bench/channel.spice tekpeak/plot_channel.py tekpeak/sparam.py
	@mkdir -p doc/plots
	$(PYTHON) -m tekpeak.plot_channel build/bench/channel.spice $@ build/bench/channel_ac

# python packages that the benches and plots import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib

# the transistor lane at one corner, with its eye plot
lane: deps netlist
	$(PYTHON) -m tekpeak.lane lane --corner $(CORNER) --plot build/lane/eye_$(CORNER).png

# the model bench at one corner: characterisation, training, 100,000 bits and idle exit on the model
model-bench: deps netlist
	$(PYTHON) -m tekpeak.lane model --corner $(CORNER)

# the error threshold of every code in place at one corner (also x_ crossings of tekpeak.corners)
threshold: deps netlist
	$(PYTHON) -m tekpeak.threshold --corner $(CORNER)

# every bench of signoff/lane.toml at every corner with doubled wire loads (CWIRE 0.30f on every local
# net, the kit flip-flops included) and doubled route loads (CROUTE 0.4f), in a copy of the project's
# tracked files under build/doubled, so that both netlists stand side by side; outside CI. Its table
# compares it with the signoff run of the estimated loads in ESTIMATED; RUNS names both runs.
DOUBLED := build/doubled
ESTIMATED ?= build/signoff/lane/spec
RUNS ?= runs not named
doubled: deps
	rm -rf $(DOUBLED) && mkdir -p $(DOUBLED)
	git ls-files -z | xargs -0 cp --parents -t $(DOUBLED)
	$(MAKE) -C $(DOUBLED) netlist CWIRE=0.30f CROUTE=0.4f
	cd $(DOUBLED) && signoff run signoff/lane.toml --only spec > signoff.log 2>&1; tail -3 signoff.log
	$(MAKE) margins

doc/margins/doubled_loads.csv margins:
	@mkdir -p doc/margins
	$(PYTHON) -m tekpeak.margins signoff/lane.toml $(ESTIMATED) $(DOUBLED)/build/signoff/lane/spec \
	  doc/margins/doubled_loads.csv --runs "$(RUNS)"

# rx_logic through the asap7 platform's OpenROAD flow, timed at its slow and fast corners
flow:
	bash flow/run

unit:
	$(PYTHON) -m unittest discover -s tests -t .

# every configuration in signoff/, whole
signoff: netlist
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config; done

test: deps netlist logic-check unit signoff

# committed plots, remade by hand from the last sign-off run at tt
doc/plots/eye_tt.png: build/signoff/lane/spec/lane/tt/eye.npz tekpeak/plots.py
	$(PYTHON) -m tekpeak.plots eye $< $@ tt

doc/plots/model_eye_tt.png: build/signoff/lane/spec/lane/tt/model_eye.npz tekpeak/plots.py
	$(PYTHON) -m tekpeak.plots model-eye $< $@ tt

doc/plots/margin_tt.png: build/signoff/lane/spec/lane/tt/eye.npz tekpeak/plots.py
	$(PYTHON) -m tekpeak.plots margin $< $@ tt "summer eye height against sampling offset, schematic, lane bench"

# committed plots from the last sign-off run and the doubled run; RUNS names them in the titles
doc/plots/bathtub.png: build/signoff/lane/spec/model/tt/trace.txt tekpeak/plots.py tekpeak/measure.py
	$(PYTHON) -m tekpeak.plots bathtub build/signoff/lane/spec $@ tt,ss_hot,ss_cold "$(RUNS)"

doc/plots/ctle_boost.png: build/signoff/lane/spec/ctle/tt/run.log tekpeak/plots.py
	$(PYTHON) -m tekpeak.plots boost build/signoff/lane/spec $@ "$(RUNS)"

doc/plots/eye_doubled_ss_cold.png: build/signoff/lane/spec/lane/ss_cold/eye.npz \
  $(DOUBLED)/build/signoff/lane/spec/lane/ss_cold/eye.npz tekpeak/plots.py
	$(PYTHON) -m tekpeak.plots eyes $(word 1,$^) $(word 2,$^) $@ ss_cold "$(RUNS)"

clean:
	rm -rf build

# one block deck at one corner: make block-ctle CORNER=ss_cold
CORNER ?= tt

DRAWN := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))

block-%: $(DRAWN:%=$(NETDIR)/%.spice)
	@test -f benches/blocks/$*.sp
	rm -rf build/blocks/$*-$(CORNER) && mkdir -p build/blocks/$*-$(CORNER)
	$(PYTHON) -m tekpeak.corners $(CORNER) build/blocks/$*-$(CORNER)
	cat $(DRAWN:%=$(CURDIR)/$(NETDIR)/%.spice) > build/blocks/$*-$(CORNER)/cells.spice
	cd build/blocks/$*-$(CORNER) && ngspice -b $(CURDIR)/benches/blocks/$*.sp > run.log 2>&1; \
	  status=$$?; cat run.log | grep -E '^[a-z_0-9]+ *= ' ; \
	  if grep -qiE '^error|fatal|aborted|singular matrix|timestep too small' run.log; then echo "ngspice failed, see build/blocks/$*-$(CORNER)/run.log"; exit 1; fi; exit $$status

.SECONDARY:

# block decks at the crossed corners of tekpeak.corners, outside CI
CROSSINGS := x_ss_cold_fast_rc x_ff_hot_low_vdd x_ff_cold_slow_rc x_ss_hot_fast_rc
CROSSED_CELLS := term bias ctle summer dac6 clkbuf srlatch deser4

crossings:
	@status=0; for corner in $(CROSSINGS); do for cell in $(CROSSED_CELLS); do \
	  echo "== $$cell $$corner"; $(MAKE) --no-print-directory block-$$cell CORNER=$$corner || status=1; done; done; exit $$status

include rtl/rtl.mk
include model/model.mk

# routed logic from a flow run's GDS (make flow, or the sign-off run's own flow folder in FLOW_RESULTS)
FLOW_RESULTS ?= build/flow/results/asap7/rx_logic/base
doc/plots/logic_layout.png: flow/layout_png.py
	$(PYTHON_EXE) flow/layout_png.py $(FLOW_RESULTS)/6_final.gds $@ "rx_logic routed on M2 to M7, $(RUNS)"
