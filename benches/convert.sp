* Ramp and full-scale sine

.include ../spice/tubsteerdac.spice
.include bench.spice
.include stimulus/convert.spice

* The longest run of CI, so it takes a looser tolerance, which moved its error by 0.0002 LSB.
.options reltol=2e-3

xdut vdda vddd 0 clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn tubsteerdac

.control
save v(outp) v(outn)
tran 1n $&stop

* hand the record to the extractor
set filetype=ascii
write convert.raw v(outp) v(outn)
echo "first = $&first" > schedule.txt
echo "period = $&period" >> schedule.txt
echo "delay = $&delay" >> schedule.txt
.endc
