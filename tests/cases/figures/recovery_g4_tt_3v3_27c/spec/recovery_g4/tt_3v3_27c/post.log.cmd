cd /project && bash -e -o pipefail -c 'python3 -m measure.recovery recovery.txt --first-ns 800'
