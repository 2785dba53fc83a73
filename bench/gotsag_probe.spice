* sums of the unit enables, for the measurement scripts
.control
let supply = v(supply)
let ndump = 0 * supply
let ncoarse = 0 * supply
let nfine = 0 * supply
let unit = 0
while unit < 32
  let ndump = ndump + v(xdut.d$&unit)
  if unit < 24
    let ncoarse = ncoarse + v(xdut.c$&unit)
  end
  if unit < 8
    let nfine = nfine + v(xdut.f$&unit)
  end
  let unit = unit + 1
end
let ndump = ndump / supply
let ncoarse = ncoarse / supply
let nfine = nfine / supply
.endc
