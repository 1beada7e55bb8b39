* stands for the kit's model files, which must not be read
M1 d g s b nmos_model
