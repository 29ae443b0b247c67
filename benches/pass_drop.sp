pass_device source-to-drain drop at 12 mA with PG at 0.5 V

* supplies
vvin vin 0 {vdd}
vvss vss 0 0

* PG at the lowest level the error amplifier drives, through 100 kohm so that a gate leak moves it
vpg pgsrc vss 0.5
rpg pgsrc pg 100k

* load: 10 ohm to a sink that the sweep pulls down from VIN
vtop top vss {vdd}
vstep top sink 0
rload vout sink 10

xdut vin pg vout vss pass_device

.control
set noaskquit
dc vstep 0 1.2 2m
let iload = (v(vout) - v(sink))/10
let vsd = v(vin) - v(vout)
let isupply = -i(vvin)
let imax_ma = 1000*vecmax(iload)
print imax_ma

* The figure counts only when the pass device carries the load: 12 mA reached, all of it drawn
* from VIN, PG still at 0.5 V and a positive drop.
if imax_ma lt 12
  echo "pass_drop: the load never reached 12 mA"
else
  meas dc vsd_at find vsd when iload=12m
  meas dc pg_at find v(pg) when iload=12m
  meas dc supply_at find isupply when iload=12m
  let supply_err_pct = 100*abs(supply_at - 12m)/12m
  let pg_err_mv = 1000*abs(pg_at - 0.5)
  print supply_err_pct pg_err_mv
  if supply_err_pct gt 1
    echo "pass_drop: VIN does not carry the load"
  else
    if pg_err_mv gt 1
      echo "pass_drop: PG has moved"
    else
      if vsd_at gt 0
        let drop_mv = 1000*vsd_at
        print drop_mv
      end
    end
  end
end
.endc
.end
