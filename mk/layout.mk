PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
LAYOUT_KIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_CELLS = build/layout/int_bp.gds build/layout/int_lp.gds
LAYOUT_SOURCES = layout/integrators.py layout/draw.py layout/netlist.py circuit/int_bp.sp circuit/int_lp.sp \
	circuit/ota.sp circuit/cmfb.sp circuit/tgate.sp
# The integrators place the drawn OTA, CMFB and arrays, whose rules follow.
LAYOUT_SUBCELLS = build/layout/ota_core.gds build/layout/cmfb.gds build/layout/int_bp_array.gds \
	build/layout/int_lp_array.gds

.PHONY: layout check-layout layout-picture

layout: $(LAYOUT_CELLS)

# Both cells come from one run of the script, so the second is made with the first.
# The kit's PCell library writes each preprocessed module to $TMPDIR under a fixed name and deletes it after
# loading, so two KLayout runs at once (a fault's copy beside another) delete each other's file. Each run
# of ours gets its own temporary folder under build/.
KLAYOUT_TMP = mkdir -p build/layout/tmp && TMPDIR=$(abspath build/layout/tmp)

build/layout/int_bp.gds: $(LAYOUT_SOURCES) $(LAYOUT_SUBCELLS)
	$(KLAYOUT_TMP) KLAYOUT_PATH=$(LAYOUT_KIT) $(KLAYOUT) -zz -r layout/integrators.py

build/layout/int_lp.gds: build/layout/int_bp.gds

# The OTA and its CMFB as cells of their own, both from one run of their script
OTA_CELLS = build/layout/ota_core.gds build/layout/cmfb.gds

.PHONY: ota-cells check-ota-layout

ota-cells: $(OTA_CELLS)

build/layout/ota_core.gds: layout/ota.py layout/draw.py layout/netlist.py circuit/ota.sp circuit/cmfb.sp
	$(KLAYOUT_TMP) KLAYOUT_PATH=$(LAYOUT_KIT) $(KLAYOUT) -zz -r layout/ota.py

build/layout/cmfb.gds: build/layout/ota_core.gds

check-ota-layout: $(OTA_CELLS)
	$(PYTHON) layout/rules.py $(OTA_CELLS)

# LU.b and the wide-metal spacing rules, measured by our own script
check-layout: $(LAYOUT_CELLS)
	$(PYTHON) layout/rules.py $(LAYOUT_CELLS)

layout-picture: $(LAYOUT_CELLS)
	$(KLAYOUT_TMP) KLAYOUT_PATH=$(LAYOUT_KIT) $(KLAYOUT) -zz -r layout/snapshot.py

# The whole-circuit benches simulate the extraction with parallel units merged, shorted dummies dropped and
# couplings below 1 fF moved to VSS.
REDUCED_CELLS = build/reduced/int_bp.spice build/reduced/int_lp.spice

.PHONY: reduced

reduced: $(REDUCED_CELLS)

build/reduced/int_bp.spice: $(LAYOUT_CELLS) layout/reduce.py
	$(SIGNOFF) extract signoff/integrators.toml int_bp int_lp
	$(PYTHON) layout/reduce.py build/extracted/int_bp.spice build/reduced/int_bp.spice --lump 1
	$(PYTHON) layout/reduce.py build/extracted/int_lp.spice build/reduced/int_lp.spice --lump 1

build/reduced/int_lp.spice: build/reduced/int_bp.spice

# CAPACITOR ARRAYS
# Both array cells come from one run of layout/array.py; the integrators place them.
ARRAY_CELLS = build/layout/int_bp_array.gds build/layout/int_lp_array.gds

.PHONY: arrays

arrays: $(ARRAY_CELLS)

build/layout/int_bp_array.gds: layout/array.py layout/draw.py layout/netlist.py circuit/int_bp.sp circuit/int_lp.sp
	$(KLAYOUT_TMP) KLAYOUT_PATH=$(LAYOUT_KIT) $(KLAYOUT) -zz -r layout/array.py

build/layout/int_lp_array.gds: build/layout/int_bp_array.gds

# P AND N WIRING
# Each p net's wiring capacitance against its n twin's, from the whole extraction of both integrators
.PHONY: check-wiring

check-wiring: $(REDUCED_CELLS)
	$(PYTHON) layout/pn_wiring.py build/extracted/int_bp.spice build/extracted/int_lp.spice
