# andbias: `make` generates the primitive sweep and signs it off; `make test`
# runs the test suites, the generation and the sign-off runs (tests/all.tcl).

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: generate
	@status=0; signoff run signoff/primitives.toml || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# every .mag and .spice that sign-off judges, the cell list and the bench deck
generate:
	$(MAGIC) primitives/sweep.tcl

test:
	tclsh tests/all.tcl

# the model-bin table (andbias/bins_table.tcl), after a kit update
bins:
	tclsh primitives/model_bins.tcl

clean:
	rm -rf build

.PHONY: all generate test bins clean
