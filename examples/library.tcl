omdcvs::cell fa -drive 2
omdcvs::cell cmp42 -drive 1
omdcvs::views omdcvs_fa_2 -corners {tt_027C ss_125C}
omdcvs::library -out lib/
