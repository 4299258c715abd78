cd . && sh flow/run_flow.sh
