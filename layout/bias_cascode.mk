# ---------------------------------------------------------------------------
# bias_cascode.mk: bias_cascode_loop layout from the kit's devices
# ---------------------------------------------------------------------------
# npn cells in a folder of their own, as bias_base's rule writes the shared ones
build/layout/bias_cascode_loop.gds: layout/bias_cascode.tcl layout/npn_cells.py layout/extblock.py
	mkdir -p build/layout/bias_cascode
	rm -f $@
	$(PYTHON_EXE) layout/npn_cells.py build/layout/bias_cascode 1
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bias_cascode.tcl < /dev/null > build/layout/bias_cascode/magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

# small picture of the layout for the documents
doc/bias_cascode_layout.png: build/layout/bias_cascode_loop.gds layout/layout_png.py
	klayout -zz -r layout/layout_png.py -rd gds=$< -rd png=$@
