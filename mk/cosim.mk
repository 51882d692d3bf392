# placeholder until the logic build lands
