# Driver while the OTA is drawn on its own: it loads layout/pavsc_ota.tcl, runs its one proc,
# draw_pavsc_ota, and writes build/layout/pavsc_ota.gds. Run from the project's root (make layout-ota):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota_main.tcl
source layout/pavsc_ota.tcl
file mkdir build/layout
draw_pavsc_ota
gds write build/layout/pavsc_ota.gds
quit -noprompt
