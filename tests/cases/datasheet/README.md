# omega-inject-clock

## Ports

| Port | Direction | Use |
|---|---|---|
| REF | input | 70 to 100 MHz reference |
| CK, CK_B | output | 560 to 800 MHz clocks |

## Results
