MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
PRIMITIVES = primitives transistors switches matched passives
CONFIGS = $(PRIMITIVES) rectifier monitor

# testbenches of each configuration, netlisted from xschem/tb_NAME.sch
BENCHES_primitives = switch matching
BENCHES_transistors = mos
BENCHES_switches = bypass
BENCHES_matched = matching_p
BENCHES_passives = passives feedback
BENCHES_rectifier = offset comparator quiescent bias bias_start loop
# benches that only the studies run
BENCHES_studies = runaway
NETLIST = tclsh scripts/netlist.tcl build/benches

# blocks drawn from the primitives, each with its xschem schematic
BLOCKS = ubc_n ubc_p bias

# CACE from the package registry, in a virtualenv of the project's own
CACE_VERSION = 2.13.0
CACE_VENV = build/cace-venv
CACE = $(CACE_VENV)/bin/cace
CACE_JOBS = $(shell nproc)

.PHONY: all tools build signoff agree floating cace cace-full test clean $(addprefix build-,$(PRIMITIVES)) $(addprefix signoff-,$(CONFIGS))

all: signoff agree floating cace

tools:
	@for tool in magic netgen ngspice klayout xschem tclsh signoff; do \
		command -v $$tool >/dev/null || { echo "$$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "no magicrc at $(MAGICRC)" >&2; exit 1; }

build: tools
	$(MAGIC) primitives/build.tcl </dev/null
	$(MAGIC) design/build.tcl </dev/null
	tclsh scripts/netlist.tcl -block build/spice $(BLOCKS:%=xschem/%.sch)
	$(NETLIST) $(foreach config,$(PRIMITIVES) rectifier studies,$(BENCHES_$(config):%=xschem/tb_%.sch))

# one configuration's cells, as its fault copies rebuild them
$(addprefix build-,$(PRIMITIVES)): build-%: tools
	AROTILE_CONFIGS=$* $(MAGIC) primitives/build.tcl </dev/null
	$(NETLIST) $(BENCHES_$*:%=xschem/tb_%.sch)

# the configurations run side by side; each prints its whole output when it
# ends, and any that fails fails the target
signoff: build
	@$(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) $(addprefix signoff-,$(CONFIGS))

$(addprefix signoff-,$(CONFIGS)): signoff-%:
	@mkdir -p build/logs
	@started=$$(date +%s); \
	signoff run signoff/$*.toml >build/logs/signoff-$*.out 2>&1; status=$$?; \
	cat build/logs/signoff-$*.out; \
	echo "signoff/$*.toml took $$(( $$(date +%s) - started )) s"; \
	exit $$status

# the comparators' offsets from signoff's 40 samples at tt against the
# built-in offset of the paper's Equation 4 and the kit's mismatch, and
# the quiescent current at tt against the bias law and the mirror ratios
agree:
	tclsh scripts/offset_agree.tcl build/signoff/rectifier/spec/offset
	tclsh scripts/quiescent_agree.tcl build/signoff/rectifier/spec/values.csv

# every node of the blocks' extraction reaches a pin, wells included,
# which LVS cannot see once a cell's well pins carry no device
floating:
	signoff extract signoff/rectifier.toml
	tclsh scripts/floating_nodes.tcl $(BLOCKS:%=build/extracted/%.spice)

# a failed install leaves no stamp, so the next make tries again
$(CACE_VENV)/installed-$(CACE_VERSION):
	rm -rf $(CACE_VENV)
	python3 -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/pip install --quiet --disable-pip-version-check cace==$(CACE_VERSION)
	touch $@

# the typical point of each datasheet, then CACE against signoff's own
# schematic figure there; the extracted cells come from signoff's extraction
cace: build $(CACE_VENV)/installed-$(CACE_VERSION)
	signoff extract signoff/primitives.toml
	rm -rf build/cace/typical
	$(CACE) cace/primitives.yaml -s schematic -p '*_typical*' -j $(CACE_JOBS) --no-progress-bar \
		--run-path build/cace/typical
	tclsh scripts/cace_agree.tcl build/cace/typical/RUN_* switch_typical tt ron_n_ohm ron_p_ohm
	tclsh scripts/cace_agree.tcl build/cace/typical/RUN_* matching_typical tt ratio_error_pct

# every point of each datasheet, made outside CI; doc/cace_primitives.md
# holds its summary
cace-full: build $(CACE_VENV)/installed-$(CACE_VERSION)
	signoff extract signoff/primitives.toml
	rm -rf build/cace/full
	$(CACE) cace/primitives.yaml -s schematic -p switch switch_passives matching matching_passives \
		-j $(CACE_JOBS) --no-progress-bar --run-path build/cace/full
	tclsh scripts/cace_agree.tcl build/cace/full/RUN_* switch tt ron_n_ohm ron_p_ohm
	tclsh scripts/cace_agree.tcl build/cace/full/RUN_* matching tt ratio_error_pct
	tclsh scripts/cace_agree.tcl build/cace/full/RUN_* switch_passives ss_cold ron_n_ohm ron_p_ohm
	tclsh scripts/cace_agree.tcl build/cace/full/RUN_* matching_passives ss_cold ratio_error_pct

test: build $(CACE_VENV)/installed-$(CACE_VERSION)
	sh tests/run.sh

clean:
	rm -rf build
