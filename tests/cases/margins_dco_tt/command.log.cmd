cd /work/main && bash -e -o pipefail -c 'python3 benches/dco_bench.py'
