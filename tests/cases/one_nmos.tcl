expr {srand(1)}
set manifest [open devices.txt w]

set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.74 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 doports 0 topc 0 botc 0 full_metal 0 guard 0]
load $cell
gds write nmos_w0p74_l0p13_nf1.gds
puts $manifest "nmos_w0p74_l0p13_nf1 $cell"

close $manifest
puts "ITERA MAGIC DONE"
quit -noprompt
