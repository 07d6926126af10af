# VCE of cml_buf_x1 at corner cold

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQT | 0.9767 | A=1, 125 °C, VCC 2.625 V | 0.4528 | A=1, -40 °C, VCC 2.375 V |
| XQ1 | 0.9058 | A=0, -40 °C, VCC 2.625 V | 0.4600 | A=1, 125 °C, VCC 2.625 V |
