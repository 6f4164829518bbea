- qgen
- irpf
