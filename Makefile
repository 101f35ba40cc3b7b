MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
PRIMITIVES = primitives transistors switches matched passives
CONFIGS = $(PRIMITIVES) rectifier monitor

.PHONY: all tools build signoff test clean $(addprefix build-,$(PRIMITIVES)) $(addprefix signoff-,$(CONFIGS))

all: signoff

tools:
	@for tool in magic netgen ngspice klayout xschem tclsh signoff; do \
		command -v $$tool >/dev/null || { echo "$$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "no magicrc at $(MAGICRC)" >&2; exit 1; }

build: tools
	$(MAGIC) primitives/build.tcl </dev/null

# one configuration's cells, as its fault copies rebuild them
$(addprefix build-,$(PRIMITIVES)): build-%: tools
	AROTILE_CONFIGS=$* $(MAGIC) primitives/build.tcl </dev/null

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

test: build
	sh tests/run.sh

clean:
	rm -rf build
