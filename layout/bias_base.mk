# ---------------------------------------------------------------------------
# bias_base.mk: bias_base_loop layout from the kit's devices
# ---------------------------------------------------------------------------
# Qref's npn cell in a folder of its own: bias_cascode's rule writes the same name
build/layout/bias_base_loop.gds: layout/bias_base.tcl layout/npn_cells.py layout/extblock.py
	mkdir -p build/layout/bias_base
	rm -f $@
	$(PYTHON_EXE) layout/npn_cells.py build/layout/bias_base 1
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bias_base.tcl < /dev/null > build/layout/bias_base/magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

# small picture of the layout for the documents
doc/bias_base_layout.png: build/layout/bias_base_loop.gds layout/layout_png.py
	klayout -zz -r layout/layout_png.py -rd gds=$< -rd png=$@
