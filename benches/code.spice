* napdb bench gain pins at a fixed code

* levels taken from the supply, through 1 kohm as from a logic driver
eg0 g0s 0 vdd 0 {floor(code) - 2 * floor(code / 2)}
eg1 g1s 0 vdd 0 {floor(code / 2) - 2 * floor(code / 4)}
eg2 g2s 0 vdd 0 {floor(code / 4) - 2 * floor(code / 8)}
eg3 g3s 0 vdd 0 {floor(code / 8) - 2 * floor(code / 16)}
rg0 g0s g0 1k
rg1 g1s g1 1k
rg2 g2s g2 1k
rg3 g3s g3 1k
