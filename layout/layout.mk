MAGIC ?= magic
PYTHON_EXE ?= python3
MAGIC_RC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout pictures extracted

layout: build/layout/tia_fb.gds build/layout/tia_amp.gds build/layout/tia_bias.gds build/layout/tia_dec.gds \
    build/layout/tia.gds

# Magic reads its script from the project root and would wait on stdin after a
# Tcl error, so stdin is closed and a missing raw GDS stops the rule.
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/rows.tcl layout/extblock.py build/layout/%.params.tcl
	rm -f build/layout/$*.magic.gds $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl < /dev/null
	test -f build/layout/$*.magic.gds
	$(PYTHON_EXE) layout/extblock.py build/layout/$*.magic.gds $@

# The pictures in doc/ are committed; this redraws them from the built GDS.
pictures: build/layout/tia_amp.gds build/layout/tia_bias.gds build/layout/tia_dec.gds build/layout/tia.gds
	klayout -zz -r layout/picture.py -rd gds=build/layout/tia_amp.gds \
	  -rd png=doc/pictures/tia_amp.png -rd width=900
	klayout -zz -r layout/picture.py -rd gds=build/layout/tia_bias.gds \
	  -rd png=doc/pictures/tia_bias.png -rd width=600
	klayout -zz -r layout/picture.py -rd gds=build/layout/tia_dec.gds \
	  -rd png=doc/pictures/tia_dec.png -rd width=600
	klayout -zz -r layout/picture.py -rd gds=build/layout/tia.gds \
	  -rd png=doc/pictures/tia.png -rd width=700

# The top cell reads the built subcells and their exits.
TIA_PARTS = tia_amp tia_fb tia_bias tia_dec
build/layout/tia.gds: layout/tia.tcl layout/draw.tcl layout/extblock.py \
    $(TIA_PARTS:%=build/layout/%.gds) $(TIA_PARTS:%=build/layout/%.exits.tcl)
	rm -f build/layout/tia.magic.gds $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/tia.tcl < /dev/null
	test -f build/layout/tia.magic.gds
	$(PYTHON_EXE) layout/extblock.py build/layout/tia.magic.gds $@

# signoff's extraction of tia, with the parallel fingers of each MOS merged, but those on
# in or on an inner net of tia_amp: merged, those moved the input noise at 50 kOhm and
# fast_hot by 1.7% (doc/sizing.rst); and that of tia_bias, every finger merged
MERGED_NETS = (?!in$$|xamp_).*
extracted: build/extracted/tia.merged.spice build/extracted/tia_bias.merged.spice
build/extracted/tia.merged.spice: build/layout/tia.gds build/netlist/tia.spice layout/fingers.py signoff/tia.toml \
    layout/layout.mk
	signoff extract -D tia_netlist= -D bias_netlist= signoff/tia.toml tia
	$(PYTHON_EXE) layout/fingers.py --nets '$(MERGED_NETS)' build/extracted/tia.spice $@
build/extracted/tia_bias.merged.spice: build/layout/tia_bias.gds build/netlist/tia.spice layout/fingers.py \
    signoff/tia.toml layout/layout.mk
	signoff extract -D tia_netlist= -D bias_netlist= signoff/tia.toml tia_bias
	$(PYTHON_EXE) layout/fingers.py build/extracted/tia_bias.spice $@
