../../../designs/dqdc.yaml