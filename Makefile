# andbias: generation, layout check, tests and sign-off runs.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: generate
	@status=0; signoff run signoff/primitives.toml || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# every .mag and .spice that sign-off judges, the cell list and the bench
# decks; the xschem netlists of the reference and its benches (build/xschem/)
generate: netlist
	$(MAGIC) primitives/sweep.tcl

netlist:
	tclsh iref/netlist.tcl build/xschem

test:
	tclsh tests/all.tcl

# a sign-off run of the sweep and its report, doc/reports/primitives.md
report: generate check
	@start=$$(date +%s); status=0; signoff run signoff/primitives.toml || status=$$?; \
	tclsh primitives/report.tcl $$(( $$(date +%s) - start )); exit $$status

# pictures of swept cells for the guide (doc/pictures/*.png)
pictures:
	$(MAGIC) primitives/pictures.tcl

# guard rings and dummies of every swept cell (andbias/check.tcl)
check:
	$(MAGIC) primitives/check.tcl

# the model-bin table (andbias/bins_table.tcl), after a kit update
bins:
	tclsh primitives/model_bins.tcl

# the copy of the kit's resistor models with the card's temperature
# coefficient applied to the body (build/kit/), made from the installed kit
card:
	tclsh iref/card.tcl build/kit

# the start-up study of the reference and its plot (doc/pictures/startup_drive.svg)
startup: netlist
	@status=0; tclsh iref/startup_study.tcl build/xschem/iref.spice build/startup_study || status=$$?; \
	tclsh iref/plot.tcl build/startup_study/curves.tsv doc/pictures/startup_drive.svg \
		-x branch_ua -y up_mv -group run -label point -hline 0:zero \
		-title "OTA drive below the correct state, 30 mismatch samples at each point" \
		-xlabel "branch current, uA" -ylabel "drive up, mV" || status=1; exit $$status

# the pictures of the reference's guide (doc/iref.md)
guide: netlist
	tclsh iref/guide.tcl doc/pictures build/guide

# the device tables of the sizing (iref/tables/), from ngspice runs
tables:
	tclsh iref/devices.tcl iref/tables

# the hand-analysis sizing of the reference: writes iref/sizes.tcl, prints its table
sizing: card
	tclsh iref/sizing.tcl

clean:
	rm -rf build

.PHONY: all generate netlist test check report pictures bins clean card tables sizing startup guide
