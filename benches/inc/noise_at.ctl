*ng_script
* ============================================================================
* noise_at.ctl               noise density at 1 kHz and 100 kHz
* ============================================================================
* Run in the plot of a .noise's spectral densities. Writes in1k and in100k (pA/rtHz) by index into
* vectors the caller made before its analyses, with kf as the index; each stays -1 when no point of
* the sweep falls within 0.1% of its frequency.
let nf = length(frequency)
let kf[0] = 0
while kf < nf - 1 and frequency[kf] < 0.999e3
  let kf[0] = kf + 1
end
if abs(frequency[kf]/1e3 - 1) < 1e-3
  let in1k[0] = onoise_spectrum[kf]*1e12
end
let kf[0] = 0
while kf < nf - 1 and frequency[kf] < 0.999e5
  let kf[0] = kf + 1
end
if abs(frequency[kf]/1e5 - 1) < 1e-3
  let in100k[0] = onoise_spectrum[kf]*1e12
end
