# VCE of cml_ef_x1 at corner hot

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQS1 | 1.3486 | A=1, 125 °C, VCC 2.625 V | 0.6530 | A=0, -40 °C, VCC 2.375 V |
| XQF1 | 1.1900 | A=0, -40 °C, VCC 2.625 V | 0.7200 | A=1, 125 °C, VCC 2.375 V |
