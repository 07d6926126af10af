# VCE of cml_ef_x1 at corner cold

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQS1 | 1.2096 | A=1, 125 °C, VCC 2.625 V | 0.5168 | A=0, -40 °C, VCC 2.375 V |
| XQF1 | 1.1000 | A=0, -40 °C, VCC 2.625 V | 0.7000 | A=1, 125 °C, VCC 2.375 V |
