COQUAD measurement test: differential loop of ideal elements opened at the pin pair x1p, x1n
* The test that runs this deck repeats these values and computes the loop gain of the
* differential-mode half circuit from them.

* probes as in the stability bench
vt_x1p s_x1p x1p dc 0 ac 0
it_x1p 0 x1p dc 0 ac 0
vt_x1n s_x1n x1n dc 0 ac 0
it_x1n 0 x1n dc 0 ac 0

* sense side, coupled across the pair
ri_p s_x1p 0 10k
ri_n s_x1n 0 10k
ci_p s_x1p 0 0.3p
ci_n s_x1n 0 0.3p
cs s_x1p s_x1n 0.2p

* first stage, own side 1 mS and crossed 0.8 mS, so 1.8 mS differential and 0.2 mS common mode
g1_p m_p 0 s_x1p 0 1m
g2_p 0 m_p s_x1n 0 0.8m
g1_n m_n 0 s_x1n 0 1m
g2_n 0 m_n s_x1p 0 0.8m
rm_p m_p 0 100k
rm_n m_n 0 100k
cm_p m_p 0 20p
cm_n m_n 0 20p

* second stage drives the X pins
g3_p 0 x1p m_p 0 0.3m
g3_n 0 x1n m_n 0 0.3m
ro_p x1p 0 5k
ro_n x1n 0 5k
co_p x1p 0 0.5p
co_n x1n 0 0.5p

* across each break, which the loop gain must not see
cf_p s_x1p x1p 50f
cf_n s_x1n x1n 50f

.control
set wr_singlescale
set wr_vecnames
foreach name x1
  alter vt_{$name}p acmag = 1
  alter vt_{$name}n acmag = -1
  ac dec 20 10k 2g
  set first = $curplot
  alter vt_{$name}p acmag = 0
  alter vt_{$name}n acmag = 0
  alter it_{$name}p acmag = 1
  alter it_{$name}n acmag = -1
  ac dec 20 10k 2g
  alter it_{$name}p acmag = 0
  alter it_{$name}n acmag = 0
  let vd1p = {$first}.v({$name}p)
  let vd1n = {$first}.v({$name}n)
  let vs1p = {$first}.v(s_{$name}p)
  let vs1n = {$first}.v(s_{$name}n)
  let vd2p = v({$name}p)
  let vd2n = v({$name}n)
  let vs2p = v(s_{$name}p)
  let vs2n = v(s_{$name}n)
  let iv2p = i(vt_{$name}p)
  let iv2n = i(vt_{$name}n)
  wrdata loop_$name vd1p vd1n vs1p vs1n vd2p vd2n vs2p vs2n iv2p iv2n
end
.endc

.end
