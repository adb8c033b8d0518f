Ulura amplifier open-loop gain across output swing and input common mode
.include hand.spice
.include trim.spice
vdd vdd 0 {vdd}

* the open-loop copy alone: the trim search runs on the channel of the search deck
.include open_loop.spice

* lines: point output TARGET GAIN_DB SIGN OUTPUT_V
*        point input VCM_IN GAIN_DB SIGN OUTPUT_V TAIL_V EAP_DB EAN_DB
*        failed output TARGET, failed input VCM_IN
.control
setplot const
option keepopinfo
let step = 0.05
let k = 0
let target = 0
let running = 1
let attempt = 0
let good = 0
let inside = 0
let output = 0
let tail_v = 0
let vcm_in = 0
let vcm = 0
let gain_db = 0
let sign = 0
let eap_db = 0
let ean_db = 0

* sweeps 1 and -1 walk the output target outward from zero until the servo loses it,
* sweep 0 walks the input common mode at zero output
set sweeps = ( 1 -1 0 )
foreach sweep $sweeps
  let k = 0
  if $sweep lt 0
    let k = 1
  end
  if $sweep eq 0
    let k = -6
  end
  let running = 1
  while running
    destroy all
    let target = 0
    if $sweep eq 0
      alter voffset dc = k*0.025
    else
      let target = $sweep*k*step
    end
    alter vtarget dc = target

    * the kit's poly resistor models let the operating point land on false states with
    * a replica drain near -0.9 v. each of the two start-up methods misses different
    * points, so a point off the rails or off its target is solved again with the other
    let attempt = 0
    let good = 0
    while good eq 0 and attempt le 1
      option noopiter=$&attempt
      ac lin 1 1e-3 1e-3
      let gain_db = db((v(aop)-v(aon))/(v(ap)-v(an)))
      let sign = 2*(real((v(aop)-v(aon))/(v(ap)-v(an))) gt 0)-1
      let eap_db = db(v(xamp.vgp)/(v(xamp.repp)-v(aop)))
      let ean_db = db(v(xamp.vgn)/(v(xamp.repn)-v(aon)))
      setplot previous
      let output = v(aop)-v(aon)
      let vcm_in = v(cmin)
      let vcm = v(bvcm)
      let tail_v = v(vdd)-v(xamp.xcore.tail)
      let inside = 1
      foreach node aop aon xamp.repp xamp.repn xamp.xcmfb.sense
        if v($node) lt -0.3 or v($node) gt v(vdd)+0.3
          let inside = 0
        end
      end
      let good = inside and abs(output-target) le 1e-3
      let attempt = attempt+1
    end
    option noopiter=0

    if inside eq 0
      if $sweep eq 0
        echo failed input $&vcm_in
      else
        echo failed output $&target
      end
    else
      if $sweep eq 0
        echo point input $&vcm_in $&gain_db $&sign $&output $&tail_v $&eap_db $&ean_db
      else
        echo point output $&target $&gain_db $&sign $&output
      end
    end

    let k = k+1
    if $sweep eq 0
      let running = inside and k le 6
    else
      let running = good and k*step le 0.8+1e-6
    end
  end
end
echo bias vcm $&vcm
.endc
.end
