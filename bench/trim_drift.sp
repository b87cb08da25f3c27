option temp = {temp}
foreach saving 1 0
  let level = $saving * high
  alter vlp dc = $&level
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = floor($code / 8) * high
    alter vtrim3 dc = $&level
    let level = (floor($code / 4) - 2 * floor($code / 8)) * high
    alter vtrim2 dc = $&level
    let level = (floor($code / 2) - 2 * floor($code / 4)) * high
    alter vtrim1 dc = $&level
    let level = ($code - 2 * floor($code / 2)) * high
    alter vtrim0 dc = $&level
    ac lin 1 433meg 433meg
    let imbalance = db(v(outp)) - db(v(outn))
    let phase = 180 / pi * ph(-v(outp) / v(outn))
    echo "imbalance_lp{$saving}_t{temp}_code{$code}_db = $&imbalance"
    echo "phase_lp{$saving}_t{temp}_code{$code}_deg = $&phase"
    destroy all
  end
end
