* fixed offsets, one run each
{{setup}}
let j = 0
while j lt nlist
  let cr = s_cr[j]
  let dr = s_dr[j]
  let d0 = s_d0[j]
  let d1 = 1 - d0
  let kind = s_kind[j]
  let x = s_x[j]
  let ts = s_ts[j]
{{run}}
  let j = j + 1
end
echo "DECK done runs=$&runs"
