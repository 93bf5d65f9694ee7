cd /project && bash -e -o pipefail -c 'python3 scripts/logic_bench.py'
