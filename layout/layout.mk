BUILD ?= build
PDK_ROOT ?= /opt/pdk
LAYOUT_KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout layout-joined layout-png

# always redrawn: it takes seconds, and a planted fault edits the script in place
layout:
	CDTA_GDS=$(BUILD)/layout/cdta.gds $(LAYOUT_KLAYOUT) -r layout/cdta.py

# the netlist that the filter benches simulate: Magic's extraction, equal fingers written once with m
layout-joined: layout $(BUILD)/xschem/cdta.spice
	signoff extract signoff/cdta.toml cdta
	python3 layout/join_fingers.py $(BUILD)/extracted/cdta.spice $(BUILD)/layout/cdta_joined.spice

layout-png: layout
	CDTA_GDS=$(BUILD)/layout/cdta.gds CDTA_PNG=doc/cdta_layout.png $(LAYOUT_KLAYOUT) -r layout/cdta_png.py
