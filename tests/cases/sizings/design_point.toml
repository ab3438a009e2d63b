../../../designs/esk_conv.toml