# The long spread record

Written by benches/spread_long.py (`make spread-long`), outside CI, on 2026-12-26
from commit 435f372 with uncommitted changes: V_REF at 27 C, TRIM 32, after the
offset search, over mismatch draws on seeds that CI does not use (CI's vref_spread uses the seeds
1 to 30). Every whole-IP bench simulates the drawn core as extracted, as in CI. The aim is
sigma/mean 0.0045 or less at every corner (the locked vref_spread allows 0.00667 on CI's 30).

| Corner | Draws | Seed | Mean V_REF (V) | sigma/mean | Limit | Uncertainty of sigma |
|---|---|---|---|---|---|---|
| tt | 200 | 1001 | 1.00015 | 0.00406 (met) | 0.0045 | about 5 % |
| slow_cold | 100 | 2001 | 1.00379 | 0.00400 (met) | 0.0045 | about 7 % |
| fast_hot | 100 | 3001 | 0.99703 | 0.00452 (missed) | 0.0045 | about 7 % |

The uncertainty is that of a sigma estimated from that many draws (one standard error).

Commands:

    signoff sim signoff/girder_vref.toml spread --corner tt --samples 200 --seed 1001 --out build/spread-long/tt -j 4
    signoff sim signoff/girder_vref.toml spread --corner slow_cold --samples 100 --seed 2001 --out build/spread-long/slow_cold -j 4
    signoff sim signoff/girder_vref.toml spread --corner fast_hot --samples 100 --seed 3001 --out build/spread-long/fast_hot -j 4
