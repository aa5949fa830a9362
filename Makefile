# Builds every netlist and layout from source into build/

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG = signoff/norma_mixer.toml
SIZES = design/sizes.tcl lib/sizes.tcl

.PHONY: all netlist layout test signoff clean

all: netlist layout

# The committed netlist/ must equal this build; signoff's rebuilt check compares them
NETLISTS = $(addprefix build/netlist/,norma_yneg.spice norma_core.spice norma_mixer.spice bench_sizes.spice)

netlist: $(NETLISTS)

$(NETLISTS) &: $(SIZES) design/netlist.tcl
	tclsh design/netlist.tcl build/netlist

layout: build/gds/norma_yneg.gds

build/gds/norma_yneg.gds: $(SIZES) $(wildcard layout/*.tcl)
	mkdir -p build/gds build/mag
	$(MAGIC) layout/build.tcl < /dev/null

# Our tests, then the whole sign-off; the verdict is its last line, and OPEN exits 0
test: all
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	start=$$(date +%s); \
	signoff run $(CONFIG) > build/signoff.out 2>&1 || status=1; \
	cat build/signoff.out; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s"; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build spec
