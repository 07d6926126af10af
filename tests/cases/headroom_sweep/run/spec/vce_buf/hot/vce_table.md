# VCE of cml_buf_x1 at corner hot

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQT | 0.9178 | A=1, 125 °C, VCC 2.625 V | 0.3829 | A=1, -40 °C, VCC 2.375 V |
| XQ1 | 0.9100 | A=0, -40 °C, VCC 2.625 V | 0.4400 | A=1, 125 °C, VCC 2.625 V |
