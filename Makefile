MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIGS = primitives rectifier monitor

.PHONY: all tools build signoff test clean

all: signoff

tools:
	@for tool in magic netgen ngspice klayout xschem tclsh signoff; do \
		command -v $$tool >/dev/null || { echo "$$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "no magicrc at $(MAGICRC)" >&2; exit 1; }

build: tools
	$(MAGIC) primitives/build.tcl </dev/null

# every configuration runs, and any that fails fails the target
signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

test: build
	sh tests/run.sh

clean:
	rm -rf build
