* ---------------------------------------------------------------------------
* cm_fixture.sp: reference, enable and the IP in mode 3 for every mode-3 bench
* ---------------------------------------------------------------------------
* The deck drives vcc, the RF source at rfin, and the LO at lo_p and lo_n; the
* IF pair ifp/ifn carries cap_mixer's own IF load and is read as it is.

.include parts.sp
.include ../cells/enakora_cm.spice
.include ../cells/cap_mixer.spice
xref iref reference_source
xen en enable_drive

* the IP in mode 3
xdut rfin lop lon ifp ifn iref en vcc 0 enakora_cm

* LO through 50 ohm a side
rlo_p lo_p lop 50
rlo_n lo_n lon 50
