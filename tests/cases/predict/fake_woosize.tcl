# Stands in for woosize/woosize.tcl in tests/predict_bench.test: prints the
# folder it runs in and its arguments, then fails at setting 99 and prints a
# short table otherwise.
puts "folder = [pwd]"
puts "arguments = $argv"
if {[lindex $argv end] eq "99"} {
    puts stderr "woosize predict: setting 99 dBOhm is outside the servo's range"
    exit 3
}
puts "figure              letter      model"
puts "w0_grad_per_s       12          5"
puts "q                   0.4         1.25"
