# diagram

```
 elp ─ Cin ─ ota ─ fvf ─ out
```
